* jalousie switch arm: body-floating nfet_01v8 in its own p-well and deep n-well

* Fingers are 5 um wide at a contacted pitch of 0.46 um. Drains are the inner
* diffusions (nf/2 of them) and sources take the two ends, so ad and as follow
* the finger count. Perimeters leave out the gate edge, as the models expect.
* Resistor lengths scale as 1/nf, so every arm has the same time constants,
* near 11 ns at tt. That keeps Rb, Rw and the on gate's Rg above 100/(w C) of
* their nodes at the fast corners, and Rg Cgg and Rb Cbody under 15 ns at ss_hot.
* An off gate floats only 0.53 of the on capacitance and sees half the swing, so
* its Rg stays at 75 to 105 times 1/(w C). Raising Rg to 100 there would put the
* on gate at about 19 ns at ss_hot.

.subckt switch_arm drain source control body dnw vdd vss nf=40
+ rg_l=1424 rb_l=1700 rw_l=4800

* switch device, L minimum for lowest Ron per width
XM drain gate source body sky130_fd_pr__nfet_01v8 l=0.15 w={nf*5} nf={nf}
+ ad={nf/2*5*0.29} pd={nf/2*0.58} as={(nf/2+1)*5*0.29} ps={(nf/2-1)*0.58+2*5.58}

* gate, 1.4 fF/um on
XRG control gate vss sky130_fd_pr__res_high_po_0p35 l={rg_l/nf}

* body, 1.2 fF/um of junction plus the p-well
XRB body vss vss sky130_fd_pr__res_high_po_0p35 l={rb_l/nf}

* deep n-well to VDD, so pw2dn does not tie the body to AC ground
XRW dnw vdd vss sky130_fd_pr__res_high_po_0p35 l={rw_l/nf}
.ends switch_arm
