# Mobstak

Mobstak is a dual-lane voltage-mode transmitter IP in SKY130 for the sensor end of a mobile camera link. A 2 Gb/s NRZ
lane is stacked over a 4 Gb/s PAM4 lane, both at 2 GBd from one 1 GHz half-rate clock, on a 1.8 V supply. The PMOS
NRZ driver works between VDD and a regulated midpoint VM = VDD/2, and the NMOS PAM4 driver works between VM and VSS,
so the PAM4 lane runs on the current that the NRZ lane has already drawn. Load switches S1 and S2 keep the current
taken from VM the same for every PAM4 symbol.

## Block diagram

```
 NRZ   16b @125M -> gearbox 16:8 @250M -> 8:4 latch-mux -> 4:2 latch-mux -> final 2:1 (d, db) -> predrv_p x4
                                                                                   -> PMOS SST legs (VDD..VM) -> txn_p/n
 PAM4  32b @125M -> gearbox 16:8 @250M -> 8:4 (msb, lsb) -> one-hot x4 @500M -> 4:2 x12 -> final 2:1 x6 -> predrv_n x10
                                                                    -> NMOS HSD and LSD legs, S1, S2 (VM..VSS) -> txp_p/n
 ck_p/ck_n 1G -> ck_rx -> div2 -> div2 -> div2 (clk_word 125M)      ckbuf per serialiser stage
 ladder (res_high_po) -> vreg_mid (VM), vreg_src (VR1 = VDD/3), vreg_snk (VR2 = VDD/6)      iref -> bias
```

## Results

RESULTS_TABLE

## Set-up and use

The project needs the tools of this machine: ngspice, xschem, Icarus Verilog, Verilator, Yosys and the SKY130 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has every failure on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make lane` | builds everything, runs the lane at tt, writes `build/lane/results.md` and the eye plots |
| `make check` | builds everything, runs the tests and the whole sign-off (`.ci/run` calls it) |
| `make test` | the measurement, channel and logic tests alone |

Python packages are listed in `requirements.txt` (`python3 -m pip install -r requirements.txt`).
