* jalousie switch arm: body-floating nfet_01v8 in its own p-well and deep n-well

* Fingers are 5 um wide at a contacted pitch of 0.46 um, as drawn. Drains are
* the inner diffusions (nf/2 of them) and sources take the two ends, so ad and
* as follow the finger count, and so do pd and ps.
* Resistor lengths scale as 1/nf, so every arm has about the same time
* constants. They are sized on the extracted core, where the worst body sits
* at 14 ns at ss_hot against the 15 ns bound and the worst w R C is 112 at
* ff_cold. An off gate floats about half the on capacitance and sees half the
* swing, so its Rg stays near 75 times 1/(w C) there, which costs nothing
* measurable, and a longer Rg would push the on gates past 15 ns.

.subckt switch_arm drain source control body dnw vdd vss nf=40
+ rg_l=1140 rb_l=1360 rw_l=4800

* switch device, L minimum for lowest Ron per width. The kit's nfet_01v8 cards
* set permod = 1, so pd and ps include the gate edge, as Magic's do, and every
* diffusion stripe counts 2 (5 + 0.31) um.
XM drain gate source body sky130_fd_pr__nfet_01v8 l=0.15 w={nf*5} nf={nf}
+ ad={nf/2*5*0.31} pd={nf/2*10.62} as={(nf/2+1)*5*0.31} ps={(nf/2+1)*10.62}

* gate, 1.4 fF/um on
XRG control gate vss sky130_fd_pr__res_high_po_0p35 l={rg_l/nf}

* body, 1.2 fF/um of junction plus the p-well
XRB body vss vss sky130_fd_pr__res_high_po_0p35 l={rb_l/nf}

* deep n-well to VDD, so pw2dn does not tie the body to AC ground
XRW dnw vdd vss sky130_fd_pr__res_high_po_0p35 l={rw_l/nf}
.ends switch_arm
