# Mobstak

Mobstak is a dual-lane voltage-mode transmitter IP in SKY130 for the sensor end of a mobile camera link. A 2 Gb/s NRZ
lane is stacked over a 4 Gb/s PAM4 lane, both at 2 GBd from one 1 GHz half-rate clock, on a 1.8 V supply. The NRZ
driver works between VDD and a regulated midpoint VM = VDD/2, and the NMOS PAM4 driver works between VM and VSS, so the
PAM4 lane runs on the current that the NRZ lane has already drawn. Load switches S1 and S2 keep the current taken from
VM the same for every PAM4 symbol. Every leg is calibrated to 50 ohm against a 200 ohm reference resistor by the
logic's own sequencer, and a real-number model of the lane around the real logic finds the codes that the
transistor lane runs with.

## Block diagram

```
 NRZ   16b @125M (user or PRBS) -> gearbox 16:8 @250M -> 8:4 latch-mux x4 -> 4:2 x2 -> final 2:1 x2 (d, db)
         -> predrv_p x2, predrv_n x2 -> NRZ legs, VDD..VM -> txn_p, txn_n
 PAM4  32b @125M (user or PRBS) -> gearbox 16:8 @250M -> 8:4 x8 (msb, lsb) -> one-hot x4 -> 4:2 x12 -> final 2:1 x6
         -> predrv_n x11 -> NMOS HSD and LSD legs, S1, S2, VM..VSS -> txp_p, txp_n
 ck_p, ck_n 1G -> ck_rx -> div2 -> div2 -> div2 (clk_word 125M), delayed 4:2 and final stage clocks, one ckbuf each
 ladder (res_high_po) -> vreg_mid (VM), vreg_src (VR1 = VDD/3), vreg_snk (VR2 = VDD/6)      iref -> bias
 zq pin (200R) -> zq_bias (VDD/8, mirrored current, pin check) -> zq_replica (six leg types, quarter taps)
         -> comparator (swap) -> zq_seq -> regs -> impedance codes of every leg, S2 and the replicas
```

## Results

RESULTS_PLACEHOLDER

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
| stack | NRZ legs, PAM4 HSD and LSD legs, S1 and S2, each segment a switch on its rail and a res_high_po resistor on the pin |
| ladder, bias | reference ladder with a 3-bit midpoint code, bias mirrors from the 10 uA reference |
| vreg_mid, vreg_src, vreg_snk | VM, VR1 and VR2 regulators with their decoupling |
| decap | VDD decoupling, MOS with MIM above, and a bank behind res_high_po that damps the package resonance |
| zq_bias, zq_replica, comparator | calibration: pin amplifier and current feeds, quarter-scale leg replicas with their taps, double-tail comparator with input swap |

The logic holds the register block (`regs`) and the calibration sequencer (`zq_seq`). Each lane sends user words or
PRBS7 or PRBS31 as the mode register selects. A disabled lane parks on a constant symbol (NRZ 1, PAM4 +3) with its legs
conducting, so the other lane keeps VM, and the stack turns off only when both lanes are disabled.

| address | register | contents | reset |
|---|---|---|---|
| 0 | mode | lane enables, user or PRBS data, PRBS7 or PRBS31, per lane | both lanes on, PRBS7 |
| 1 | load_current | I_ADD code, 0.25 mA per step above 0.25 mA | 5 (1.5 mA) |
| 2 | midpoint | VM code, VDD/2 at 4 | 4 |
| 3 to 8 | zq_code_* | nrz_up, nrz_dn, hsd_up, hsd_dn, lsd_src, lsd_snk codes | 8 |
| 9 | zq_ctrl | start, calibrate once after reset | auto |
| 10 | zq_status | done, busy, reference low (open or too large), reference high (short), time-out | 0 |
| 11 | zq_end | a search of that leg type ended at code 0 or 15 | 0 |

Calibration takes the six leg types in turn. The mirrored zq current (a third of it for the LSD legs) flows through
the quarter-scale replica of the leg, whose node is compared with a quarter tap across the leg's own rails. Every
step is decided twice with the comparator inputs swapped, and the code is the centre of the band where the two
decisions disagree. The reference is checked first against a window scaled from iref, and a failed check, a step
that never decides or the overall time-out restores the reset codes.

The real-number model (`model/`, see its README) wraps the real logic and maps each symbol to driver levels from the
legs' resistance against code, the regulators' droop and the channel's pulse response. Its parameters come from
block simulations that bench `blocks` makes at the same corner in the same run. The real sequencer calibrates on its
replicas and comparator, and bench `lane` runs the transistor lane with the codes found there.

## Set-up and use

The project needs the tools of this machine: ngspice, xschem, Icarus Verilog, Verilator, Yosys and the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`. The Makefile installs the Python
packages of `requirements.txt` itself.

| command | what it does |
|---|---|
| `make lane` | builds everything, runs the lane at tt and writes `build/lane/results.md` and the eye plots |
| `make check` | builds everything, runs the tests and the whole sign-off (`.ci/run` calls it) |
| `make test` | the measurement, channel, model and logic tests, the reset test, lint, synthesis and the generated-schematic check |
| `make lane-corners` | the lane at the four corners without mismatch samples, two at a time |
| `make corners` | each block's shortest bench once at the four crossed corners (`corners/crossed.toml`), figures in `build/corners/` |
| `make budget` | the numpy power and swing budget |
| `make logic-bench` | the self-checking logic bench around the model and the reset test |

One bench at one corner runs with `signoff sim signoff/mobstak.toml BENCH --corner tt`.
