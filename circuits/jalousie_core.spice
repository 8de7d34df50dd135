* jalousie core: four switch arms and the antenna bleed resistor

.include switch_arm.spice

.subckt jalousie_core tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss

* M1 tx series, 400 um: Ron 1.9 ohm (0.17 dB), Coff 136 fF.
* Its Rb is drawn in one row, where the others take three rows with two more
* heads, so it is longer for the same resistance.
XM1 tx ant g_tx_series body_m1 dnw_m1 vss switch_arm nf=80 rb_l=1230

* M2 rx series, 250 um: Ron 3.1 ohm (0.26 dB), Coff 85 fF.
* Its body has the least capacitance per finger, so its Rb is a little longer.
XM2 rx ant g_rx_series body_m2 dnw_m2 vss switch_arm nf=50 rb_l=1146

* M3 tx shunt, 300 um: w Coff1 Ron3 = 0.005, and its 100 fF keeps L1 under 30 nH
XM3 tx tx_return g_tx_shunt body_m3 dnw_m3 vss switch_arm nf=60

* M4 rx shunt, 300 um: w Coff2 Ron4 = 0.003, and its 100 fF keeps L2 under 30 nH
XM4 rx rx_return g_rx_shunt body_m4 dnw_m4 vss switch_arm nf=60

* antenna bleed, holds ANT at 0 V while both series arms are off
XRBLEED ant vss vss sky130_fd_pr__res_high_po_0p35 l=54

.ends jalousie_core
