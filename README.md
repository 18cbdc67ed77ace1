# Mobstak

Mobstak is a dual-lane voltage-mode transmitter IP in SKY130 for the sensor end of a mobile camera link. A 2 Gb/s NRZ
lane is stacked over a 4 Gb/s PAM4 lane, both at 2 GBd from one 1 GHz half-rate clock, on a 1.8 V supply. The PMOS
NRZ driver works between VDD and a regulated midpoint VM = VDD/2, and the NMOS PAM4 driver works between VM and VSS,
so the PAM4 lane runs on the current that the NRZ lane has already drawn. Load switches S1 and S2 keep the current
taken from VM the same for every PAM4 symbol.

## Block diagram

```
 NRZ   16b @125M -> gearbox 16:8 @250M -> 8:4 latch-mux x4 -> 4:2 x2 -> final 2:1 x2 (d, db) -> predrv_p x4
                                                               -> PMOS SST legs, VDD..VM -> txn_p, txn_n
 PAM4  32b @125M -> gearbox 16:8 @250M -> 8:4 x8 (msb, lsb) -> one-hot x4 -> 4:2 x12 -> final 2:1 x6 -> predrv_n x10
                                                               -> NMOS HSD and LSD legs, S1, S2, VM..VSS -> txp_p, txp_n
 ck_p, ck_n 1G -> ck_rx -> div2 -> div2 -> div2 (clk_word 125M), one ckbuf per serialiser stage
 ladder (res_high_po) -> vreg_mid (VM), vreg_src (VR1 = VDD/3), vreg_snk (VR2 = VDD/6)      iref -> bias
```

## Results

RESULTS_TABLE

## Design

The logic (`rtl/`) runs on the word clock and hands eight symbols per lane to the transistors on each 250 MHz cycle.
It launches on the inverted 250 MHz clock, and the 8:4 stage captures a full cycle later, so the routed logic has
4 ns less its clock-to-output time. Each latch-mux stage captures on the falling edge of its own clock, half a period
after its inputs move. The one-hot encoder sits at quarter rate between the 8:4 and 4:2 stages, so the six PAM4 lines
pass identical 4:2 and final stages.

Every leaf cell is an xschem schematic in `cells/`, with the reason for each size beside the device. Some are written
by the scripts in `cells/gen/`, and those schematics say so. The levels above them are SPICE in `spice/`, with
estimated wire loads as named capacitors. Benches are in `benches/`, the measurements and the lane bench in
`mobstak/`.

| cell | function |
|---|---|
| ck_rx, div2, ckbuf | clock receiver, static dividers, one complementary buffer per serialiser stage |
| latch_mux, onehot, mux_final | serialiser stages and the quarter-rate Gray to one-hot encoder |
| predrv_p, predrv_n | tapered pre-drivers with 4-bit segment gating |
| stack | NRZ PMOS legs, PAM4 HSD and LSD NMOS legs, S1 and S2, each leg a switch and a res_high_po resistor per segment |
| ladder, bias | reference ladder with a 3-bit midpoint code, bias mirrors from the 10 uA reference |
| vreg_mid, vreg_src, vreg_snk | VM, VR1 and VR2 regulators with their decoupling |
| decap | VDD decoupling, MOS with MIM above |

Impedance calibration is not built yet. Until it is, the lane runs at the nominal codes that give 50 ohm at tt:
nrz_up 7, nrz_dn 6, hsd_up 7, hsd_dn 7, lsd_src 7 and lsd_snk 7, with load-current code 5 (1.5 mA) and midpoint
code 4.

## Set-up and use

The project needs the tools of this machine: ngspice, xschem, Icarus Verilog, Verilator, Yosys and the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`. Python packages are listed in
`requirements.txt`.

| command | what it does |
|---|---|
| `make lane` | builds everything, runs the lane at tt and writes `build/lane/results.md` and the eye plots |
| `make check` | builds everything, runs the tests and the whole sign-off (`.ci/run` calls it) |
| `make test` | the measurement, channel and logic tests, lint and the generated-schematic check |

One bench at one corner runs with `signoff sim signoff/mobstak.toml BENCH --corner tt`.
