* REFERENCES AND REGULATORS
.subckt regulators iref mid0 mid1 mid2 vm vr1 vr2 vdd vss
xladder mid0 mid1 mid2 ref_mid ref_src ref_snk vdd vss ladder
xbias iref ib_mid ib_src ib_snk vdd vss bias

xmid ref_mid vm ib_mid vdd vss vreg_mid
xsrc ref_src vm vr1 vr1 ib_src vdd vss vreg_src
xsnk ref_snk vr2 vr2 ib_snk vdd vss vreg_snk

* wire load estimates
cw_ref_mid ref_mid vss 20f
cw_ref_src ref_src vss 20f
cw_ref_snk ref_snk vss 20f
cw_ib_mid ib_mid vss 20f
cw_ib_src ib_src vss 20f
cw_ib_snk ib_snk vss 20f
.ends regulators
