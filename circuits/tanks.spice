* jalousie tank inductors L1 and L2

* L1 and L2 are off-core parts with Q 15 at 2.44 GHz, each a lumped L with
* series R = w L / 15. They resonate the off shunt arm and its node at
* 2.44 GHz and hold the TX and RX nodes at 0 V.

.subckt tanks tx rx vss l1=12n l2=12n
L1 tx l1_loss {l1}
RL1 l1_loss vss {6.2832*2.44e9*l1/15}
L2 rx l2_loss {l2}
RL2 l2_loss vss {6.2832*2.44e9*l2/15}
.ends tanks
