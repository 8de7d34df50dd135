* jalousie switch arm: body-floating nfet_01v8 in its own p-well and deep n-well

* Fingers are 5 um wide at a contacted pitch of 0.46 um, as drawn. Drains are
* the inner diffusions (nf/2 of them) and sources take the two ends, so ad and
* as follow the finger count, and so do pd and ps. Resistor lengths scale as
* 1/nf, so every arm has about the same time constants, and an arm may set its
* own length where the drawn rows of its resistor differ. They are sized on the
* extracted core between two bounds: a step into any gate or body must settle
* with a tail under 15 ns at ss_hot, and w R C of every on gate and every body
* must stay above 100 at ff_cold. An off body settles about 2.15 times slower
* at ss_hot than its w R C allows at ff_cold, so the window between the two is
* only about 7 % wide.

* The deep n-well is the port dnw, a tap ring that the top level ties to VDD.
* Behind a resistor it floated at RF, but its junction to the p-well then
* made a second pole with the body, and the body settled with a 25 ns tail.

.subckt switch_arm drain source control body dnw vss nf=40
+ rg_l=830 rb_l=1130

* switch device, L minimum for lowest Ron per width. The kit's nfet_01v8 cards
* set permod = 1, so pd and ps include the gate edge, as Magic's do, and every
* diffusion stripe counts 2 (5 + 0.31) um.
XM drain gate source body sky130_fd_pr__nfet_01v8 l=0.15 w={nf*5} nf={nf}
+ ad={nf/2*5*0.31} pd={nf/2*10.62} as={(nf/2+1)*5*0.31} ps={(nf/2+1)*10.62}

* gate, 1.4 fF/um on
XRG control gate vss sky130_fd_pr__res_high_po_0p35 l={rg_l/nf}

* body, 1.2 fF/um of junction plus the p-well junction to the tied deep n-well
XRB body vss vss sky130_fd_pr__res_high_po_0p35 l={rb_l/nf}
.ends switch_arm
