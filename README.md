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

Every figure below comes from the whole sign-off run of 2026-12-19 (`signoff run signoff/mobstak.toml`), simulated on
the schematic netlists with estimated wire loads. No layout is drawn yet and no figure comes from the model, which is
not built yet. Rows marked pending stand in `signoff/pending` with their reasons. The lane ran 127 symbols per lane per
corner (381 bits at each corner, both lanes at once), and three mismatch samples at tt for the rows with samples.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| prbs_typical | <= 0 bits | 0 | 0 (tt) | met |
| prbs_corners | <= 0 bits | 0 | 0 (tt) | met |
| nrz_symbols | >= 127 symbols | 127 | 127 (tt) | met |
| pam4_symbols | >= 127 symbols | 127 | 127 (tt) | met |
| nrz_eye_height | >= 280 mV | 622 | 531 (ss_cold) | met |
| nrz_eye_width | >= 0.6 UI | 0.844 | 0.562 (ss_cold) | not met, pending |
| pam4_eye_height | >= 40 mV | 156 | 120 (ss_cold) | met |
| pam4_eye_width | >= 0.3 UI | 0.719 | 0.375 (ss_hot) | met |
| rlm | >= 0.9 | 0.969 | 0.935 (ss_cold) | met |
| rlm_mismatch | >= 0.9 |  | 0.948 (tt sample 1) | met |
| rlm_stretch | >= 0.96 | 0.969 | 0.935 (ss_cold) | stretch, printed only |
| vm_ripple | <= 25 mV | 20.3 | 29.1 (ff_cold) | not met, pending |
| source_ripple | <= 25 mV | 16 | 22.3 (ff_cold) | met |
| sink_ripple | <= 25 mV | 17.1 | 23.6 (ff_cold) | met |
| vm_mean | -30 to 30 mV | -5.31 | -7.89 (ff_cold) | met |
| vm_mean_mismatch | -30 to 30 mV |  | -6.64 (tt sample 2) | met |
| energy | <= 22 pJ/bit | 5.56 | 5.56 (tt) | met |
| model_agreement | <= 20 % | | | not built yet |
| impedance | <= 10 % | | | not built yet |
| channel_loss | 2.85 to 3.15 dB | 3 | 3 (tt) | met |
| model_nrz_eye_height | >= 280 mV | | | not built yet |
| model_pam4_eye_height | >= 40 mV | | | not built yet |
| model_rlm | >= 0.9 | | | not built yet |
| model_ber_stretch | <= -12 | | | stretch, not built yet |
| logic_bench | <= 0 checks | | | not built yet |
| logic_reset | <= 0 outputs | | | not built yet |
| setup_slack | >= 0 ns | | | not built yet |
| hold_slack | >= 0 ns | | | not built yet |
| route_violations | <= 0 violations | | | not built yet |
| parked_vm_offset | -30 to 30 mV | 19.8 | 28.3 (ff_cold) | met |
| settle_84 | >= 25 % | 76.3 | 60.8 (ss_cold) | met |
| settle_42 | >= 25 % | 28.1 | 20.9 (ss_cold) | not met, pending |
| settle_final | >= 25 % | 25.9 | 17.7 (ss_cold) | not met, pending |

The smallest PAM4 eye is 156 mV at tt, 124 mV at ss_hot, 120 mV at ss_cold and 175 mV at ff_cold, so no corner is
below 80 mV and no post-cursor tap is added before layout. Bench `blocks` gives the peak-distortion budget from the
channel's own pulse response (cursor 0.84, ISI 0.16) and the legs at each corner: 109 mV at tt, 95 mV at ss_hot,
98 mV at ss_cold and 125 mV at ff_cold. The channel loses 3.00 dB at 1 GHz.

![NRZ eye at the far end, tt](doc/img/eye_nrz_tt.png) ![PAM4 eye at the far end, tt](doc/img/eye_pam4_tt.png)

The eyes are bench `lane` at tt in the run above (schematic). The channel plots (`doc/img/channel_loss.png`,
`doc/img/channel_pulse.png`) are made by `python3 -m mobstak.channel` from the channel model.

Notes on the measurements:

- Ripple and VM's mean are taken against the die's own VSS, which the regulators hold their outputs against. The whole
  die moves by about 200 mV peak to peak against board ground at the package resonance (see the design failure notes).
- Energy is the VDD energy over the compared window per aggregate bit (three bits per UI), with serialisers, clocks,
  regulators, references and the logic's output buffers included. The logic itself runs in the cosimulation.
- The logic's outputs reach the 8:4 stage through a routed clock-to-output budget of 1.0 ns at tt, 1.6 ns at ss and
  0.7 ns at ff, which the flow must meet.
- A lane run at tt takes about 20 CPU minutes, of which the operating point is about 6.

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
A run that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`. The Makefile installs the Python
packages of `requirements.txt` itself.

| command | what it does |
|---|---|
| `make lane` | builds everything, runs the lane at tt and writes `build/lane/results.md` and the eye plots |
| `make check` | builds everything, runs the tests and the whole sign-off (`.ci/run` calls it) |
| `make test` | the measurement, channel and logic tests, lint and the generated-schematic check |

One bench at one corner runs with `signoff sim signoff/mobstak.toml BENCH --corner tt`.
