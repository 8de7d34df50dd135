* jalousie top level: core, wells, gate driver and the two tank inductors

.include jalousie_core.spice
.include core_wiring.spice
.include wells.spice
.include gate_driver.spice

* L1 and L2 are off-core parts with Q 15 at 2.44 GHz, each a lumped L with
* series R = w L / 15. They resonate the off shunt arm and its node at
* 2.44 GHz and hold the TX and RX nodes at 0 V. The extracted core adds about
* 90 fF of wiring to each of these nodes, and with the deep n-wells tied to
* VDD each off body loads its shunt arm through its p-well junction, so they
* sit at 12 nH: at tt the TX loss is within 0.001 dB of its best and the RX
* loss within 0.001 dB of its own, and the antenna match is 1.8 to 2.4 dB
* better than at 15 nH.

.subckt jalousie tx ant rx en_tx en_rx vdd vss l1=12n l2=12n

* Magic extracts no resistance, so core_wiring puts the drawn resistance of
* each RF path in series with the core's pins.
* Every deep n-well pin of the core is tied to VDD here.
XCORE tx_pin ant_pin rx_pin tx_return_pin rx_return_pin g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 vdd body_m2 vdd body_m3 vdd body_m4 vdd vss jalousie_core
XWIRING tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss core_wiring
XWELLS body_m1 vdd body_m2 vdd body_m3 vdd body_m4 vdd vss wells
XDRIVER en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss gate_driver

* tank inductors
L1 tx l1_loss {l1}
RL1 l1_loss vss {6.2832*2.44e9*l1/15}
L2 rx l2_loss {l2}
RL2 l2_loss vss {6.2832*2.44e9*l2/15}
.ends jalousie
