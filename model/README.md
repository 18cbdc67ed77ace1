# Real-number model

The model (`tx_model.sv`) wraps the product logic, `tx_logic` with its registers and sequencer, and stands in
for everything between the logic's symbol lines and the far-end termination. It is plain SystemVerilog with
`real` variables and runs in Verilator (`--binary --timing`). We tried Icarus first. It compiles in a second
but runs the channel's convolution at about 0.3 million multiply-adds per second, so 6 us of model time took
141 s. Verilator compiles the same bench in about 22 s and runs it in 0.4 s, and the logic bench's PRBS31 run
of 64000 symbols per lane takes about a second.

## Design

Each clk_ser edge takes the eight symbols that the logic launched on the edge before and sends them over
the next 4 ns, first symbol first. Every symbol is mapped to a far-end DC level from the leg resistances at
the present codes:

| lane, symbol | level at the termination |
|---|---|
| NRZ 1, 0 | plus or minus (VDD - VM) x 100 / (R_nrz_up + R_nrz_dn + R_channel + 100) |
| PAM4 +3, -3 | plus or minus VM x 100 / (R_hsd_up + R_hsd_dn + R_channel + 100) |
| PAM4 +1, -1 | plus or minus (VR1 - VR2) x 100 / (R_lsd_src + R_lsd_snk + R_channel + 100) |

R_channel is the DC resistance of package and trace, from the pulse response's own DC step. The far end is
the sum of each lane's pulse response over the last 64 symbols, at 50 points per UI.

Each lane has its own pulse, taken from the pre-drivers and the extracted stack driving the channels at the
calibrated codes (`mobstak.driver_pulse`). The channel's own pulse, from an ideal source of 50 ohm with a
60 ps edge, leaves out the pre-drivers' edges, the pins' wiring and the legs' inner nodes, and on the drawn
stack it gave a PAM4 eye about a fifth larger than the transistors'. The block deck drives the symbol lines
with 100 ps ramps through the real pre-drivers and stack, with VM, VR1 and VR2 held at their DC values,
into the pads, channels and termination, and sends 4 reset symbols, each PAM4 level held for 3 UI, 48 PRBS7
symbols per lane and 8 reset symbols (the NRZ bits start 61 bits into PRBS7, so the lanes' transitions are
not correlated). The channel's pulse is delayed by the lag that fits the far end best, and the 8 UI around
its peak are then corrected phase by phase by least squares. The corrections of each phase add up to zero, so
the DC levels stay those of the table above.

The same deck gives the charge that each transition draws from VM, VR1 and VR2 beyond the symbols' DC loads,
fitted by least squares over the mean load of each UI (a DC load per symbol plus the charge of the PAM4
transition and the NRZ edge that open it). The inner nodes of the legs and the pins swing at every
transition, and this charge is what makes most of the regulators' ripple under PRBS7.

VM, VR1 and VR2 droop with their load. Each symbol sets the current that each regulator supplies (the HSD
or LSD current, S1, S2 and the NRZ current into VM), and each transition adds its charge over that UI. Each output impedance is taken as a band-pass
around its peak. Above the peak the decoupling sets the time constant, and below it the loop takes up a load
change with the time constant of the impedance's lower corner (about 135 ns on VR1 and VR2 and 44 ns on VM
at ss_hot). Each rail therefore moves towards its DC value less its peak output impedance times the load's
departure from the load that its loop has settled to, and that settled load follows the load with the loop's
time constant. The loops start settled to the first symbol that the stack conducts. S1 carries the LSD current
and S2 the HSD current at the codes and the rails' DC values, as the stack's copies of those paths do. The
midpoint code moves VM by VDD/96 per step. The model takes the logic's stack_en as the driver's, and when it is
low every level and load is zero. In mobstak_tx the driver's stack_en is tied to vdd instead.

A lane that leaves a constant symbol for PRBS7 changes the mean load of VR1 and VR2 by the difference between
the outer and the inner load, so for the first few hundred nanoseconds VR1 - VR2 sits below its DC value by
about twice the peak impedance times that step. Bench lane measures exactly that time, so the model is
measured there too (below).

The replicas and the comparator are modelled as the calibration design has them. The mirrored zq current,
VDD/8 over the zq resistor (a third of it for the LSD legs), flows through four times the selected leg's
resistance, and the drop is compared with a quarter of that leg's own rails. A drop above the tap means the
leg is above 50 ohm. The comparator adds its input offset to the signal, swaps its inputs when zq_swap is
high, decides 300 ps after zq_strobe rises and clears zq_out and zq_ready when it falls. The reference check
compares the zq current with a low and a high limit, and a shorted pin is limited to its own current.

At a corner these four constants are measured on the transistors before the model runs (`mobstak.zqcells`),
in two short decks with the corner's header and the run's own sample:

- The window deck sweeps the zq resistor from 100 to 400 ohm under zq_bias, with the replica feeds at their
  trip voltages. The limits are the currents, as VDD/8 over the resistor, at which zq_sense crosses zq_low
  and zq_high. The shorted pin current is the pin current into 1 ohm.
- The comparator deck finds the trip of inp - inn by bisection at VDD/4 common mode, as tb_comparator does,
  and the offset is that trip with its sign turned, because the model decides on signal + offset > 0.

Without mismatch the trip stays within 12 uV over the taps' common-mode range (VDD/8 to 7 VDD/8) at tt and
ss_hot, so one offset serves every selection. Bench blocks prints the constants as `model_cmp_offset_mv`, `model_zq_low_ma`,
`model_zq_high_ma` and `model_zq_short_ma`.

The logic bench runs at no corner and keeps assumed values: a window of 0.85 to 1.15 times 1.125 mA, 5 mA
for a shorted pin and +3 mV of offset, a sample two to three sigma out.

A calibration that ends with anything other than done alone in zq_status, or with any zq_end bit set, fails
`mobstak.model.calibrate` with both registers in the message, so bench blocks and bench lane stop there and
never judge the lanes at the reset codes.

## Parameters

Bench blocks writes `model_params.txt` in its own run folder at each corner, and the model reads it at time
zero (`+params=FILE` names another). Every line is `key index code value`.

| key | source |
|---|---|
| leg | V/I of every leg type at every code at its service point, from `mobstak.legs.leg_resistance` |
| pulse, steps, taps, sample_step | each lane's pulse response over its DC step, fitted to the driver deck (`mobstak.driver_pulse`) from the channel's (`mobstak.channel.pulse_response`), 64 UI from 2 UI before the peak, lane 0 NRZ and 1 PAM4 |
| channel_series | 100 / step - 200 from the channel's pulse response |
| symbol_load | DC load of each rail for each PAM4 symbol, from the stack's DC deck (`mobstak.legs.symbol_currents`) |
| transition_charge, nrz_charge | charge drawn from each rail by each PAM4 transition (indexed {from, to} in Gray code) and each NRZ edge (by the new bit), from the driver deck |
| rail_dc | operating point of the three regulators with S1's 1.5 mA from VR1 to VR2 |
| rail_ohm, rail_tau | peak output impedance from a 1 kHz to 2 GHz AC sweep, and that impedance over the one at 2 GHz times 2 pi 2 GHz |
| rail_loop_tau | 1 / (2 pi f), with f the frequency below the peak where the impedance has fallen to 1/sqrt(2) of it |
| zq_low_amp, zq_high_amp, zq_short_amp, comparator_offset | zq_bias and the comparator at the corner (`mobstak.zqcells`) |

The logic bench runs at no corner. Its legs are ideal conductances with 50 ohm at code 7 and an LSB of 4.2%,
its rails sit at VDD/2, VDD/3 and VDD/6 with 2 ohm and 1 ns, and both lanes take the channel model's own
pulse with no transition charge.

## Assertions

The model counts its assertion failures and the benches fail on any:

- driver levels ordered (NRZ above zero, PAM4 outer above inner above zero) at every symbol
- VDD > VM > VR1 > VR2 > 0 at every symbol
- both far ends inside plus and minus VDD/2 at every point
- no unknown symbol line or stack_en after reset
- zq_sel, zq_code and zq_swap held while the comparator evaluates
- every strobe with zq_en high for at least the sequencer's wake-up of 256 word clocks

## BER estimate

`model_ber_log10` is a statistical estimate, not a count. It takes each lane's pulse response at the
calibrated codes' DC levels and builds the exact distribution of ISI over every pattern of the other 99 symbols, each
level equally likely. It adds Gaussian noise of 2 mV rms and Gaussian sampling jitter of 10 ps rms, sets the
thresholds midway between the levels times the cursor, and keeps the best phase within a quarter UI of the
peak. A symbol error costs one bit (Gray code). The printed figure is the worse of the two lanes. Both benches
compare 127 symbols per lane, so neither count shows a low error rate by itself.

The bathtub plot (`doc/img/bathtub.png`) is the same estimate against the sampling phase at ss_hot, counted from
each lane's pulse peak across the UI, and `python3 -m mobstak.bathtub` prints each lane's eye opening at a BER of
1e-12. Bench blocks leaves each lane's pulse and DC levels in its model folder as `pulse_nrz.txt` and
`pulse_pam.txt`, and `make bathtub` runs bench blocks at ss_hot and then the plot on that folder. Where an eye
reaches beyond half a UI from the peak, the curve follows it until it closes, so the opening is measured whole.

## Window of the far-end figures

Bench lane ties the stack's codes, releases the logic from reset without calibration and compares 127
symbols from 40 UI, a few UI after PRBS7 has left its long run of the reset symbol (-3, NRZ 0). That window
still holds the channel's slow tail of the reset run and the regulators' first response to the new mean load,
and both close the PAM4 eyes (at ss_hot the tail alone takes about 14 mV from the smallest eye). `tb_model`
therefore calibrates, holds the codes that calibration found, turns off the calibration after reset and
resets the logic for 20 ns, as bench lane starts it. Its logic, like the lane's, keeps stack_en high through reset
and has no wake after it, because bench lane starts from its settled state with the stack on. The model's figures are taken over the 127 symbols from
PRBS7 symbol 5 counted from the seed (bench lane's window at ss_hot), and bench lane measures the model again
from the symbol that opens its own window before it compares the two.

## Logic bench

`tb_logic.sv` closes its loops through the model. A bench receiver samples each lane once per UI at the
pulse's peak phase and feeds `prbs_check` or a comparison with the user words sent. Every check counts, and
the bench prints `failures = N` (row logic_bench) beside `unknown_outputs = N` from the logic's own Icarus
reset test (row logic_reset). The bench stops with an error when the reset test finds stack_en high in reset or
in the 8 word clocks after it.

| case | expected |
|---|---|
| reset | zq_en and stack_en low |
| calibration after reset | done alone, codes 6 to 8, both lanes parked through the stack's wake |
| PRBS7 both lanes, then one flipped NRZ decision | no errors, then exactly 3 misses counted |
| recalibration in PRBS7 on both lanes, from codes one step up | done alone, the codes calibrated after reset, see below |
| PRBS31 both lanes while running, 64000 symbols per lane | lock and no errors |
| NRZ disabled, then PAM4 disabled | parked lane on its park symbol, the other without errors |
| both lanes disabled, then NRZ enabled alone, then both | stack_en low and far ends at zero, then both lanes parked for the 256-word wake and NRZ resuming with the next word, then lock and no errors |
| user words on both lanes | every symbol equal to the word sent |
| calibration before the failures | done alone, codes 6 to 8 |
| zq resistor open, comparator never ready | ref_low, timeout, codes kept, within the overall time-out |
| zq resistor shorted, 260 ohm | ref_high, ref_low, codes kept, within the overall time-out |
| comparator stuck at 1, stuck at 0 | every zq_end bit set, codes 8 written, within the overall time-out |
| recalibration after the failures | done alone, codes 6 to 8, then PRBS7 without errors |

A failed calibration must keep codes other than the reset codes, so that a run which restored them would fail.
The recalibration in service is watched at the logic's symbol lines, where a word leaves as two clk_ser cycles and
the first is launched with clk_word low:

- both lanes park once and resume once, in the same cycles, each time on the first cycle of a word
- the codes change once, with zq_en still high and the cycles launched 2 ns before and after that clk_word edge parked
- both checkers lose lock while the lanes are parked, lock again by themselves and count no error over 64 words

Every calibration in the table, the failing ones included, must hold zq_en high for more than the wake-up
and drop it by the time done is read.

## Use

| command | what it does |
|---|---|
| `signoff sim signoff/mobstak.toml blocks --corner tt` | block simulations, calibration on the model and the model's rows |
| `signoff sim signoff/mobstak.toml logic` | the logic bench and the reset test |
| `make budget` | power and DC swing budget from the netlists' device sizes |
| `python3 -m mobstak.training PARAMS --corner NAME` | calibration trace on the model, to `doc/img/training_trace.png` |
| `make bathtub` | bench blocks at ss_hot and the model's bathtub of both lanes, to `doc/img/bathtub.png` |

`mobstak.model.calibrate(env)` gives bench lane the codes that the logic finds on the model at the corner and
the model's eye heights, and bench lane runs the transistors at those codes.
