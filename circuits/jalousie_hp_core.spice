* jalousie_hp core: M2 and M3 as stacks of four, for a PA of up to +15 dBm

.include switch_arm.spice

.subckt jalousie_hp_core tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m2c dnw_m2c body_m2d dnw_m2d
+ body_m3a dnw_m3a body_m3b dnw_m3b body_m3c dnw_m3c body_m3d dnw_m3d body_m4 dnw_m4 vdd vss

* M1 tx series, as in jalousie. With ANT open at +15 dBm its body swings
* 3.5 V about 0 V, past VDD, so its deep n-well floats on Rw and follows. The
* floating well slows its body's settling, so its Rb is shorter than jalousie's.
XM1 tx ant g_tx_series body_m1 dnw_m1 vss switch_arm nf=80 rb_l=1050
XRW1 dnw_m1 vdd vss sky130_fd_pr__res_high_po_0p35 l=25

* M2 rx series, four members of 500 um: Ron 6.2 ohm on, Coff 43 fF off.
* Each body's Rb is shortened for the capacitor that joins it to its drain
* (below), so that its tail stays under 15 ns at ss_hot.
XM2A ant m2_1 g_rx_series body_m2a dnw_m2a vss switch_arm nf=100 rb_l=701
XM2B m2_1 m2_2 g_rx_series body_m2b dnw_m2b vss switch_arm nf=100 rb_l=720
XM2C m2_2 m2_3 g_rx_series body_m2c dnw_m2c vss switch_arm nf=100 rb_l=820
XM2D m2_3 rx g_rx_series body_m2d dnw_m2d vss switch_arm nf=100 rb_l=960

* M3 tx shunt, four members of 600 um
XM3A tx m3_1 g_tx_shunt body_m3a dnw_m3a vss switch_arm nf=120 rb_l=701
XM3B m3_1 m3_2 g_tx_shunt body_m3b dnw_m3b vss switch_arm nf=120 rb_l=720
XM3C m3_2 m3_3 g_tx_shunt body_m3c dnw_m3c vss switch_arm nf=120 rb_l=820
XM3D m3_3 tx_return g_tx_shunt body_m3d dnw_m3d vss switch_arm nf=120 rb_l=960

* Each member's deep n-well floats on its own Rw. Tied to VDD it would take
* the member's body to ground at RF, and the inner nodes with it.
XRW2A dnw_m2a vdd vss sky130_fd_pr__res_high_po_0p35 l=20
XRW2B dnw_m2b vdd vss sky130_fd_pr__res_high_po_0p35 l=20
XRW2C dnw_m2c vdd vss sky130_fd_pr__res_high_po_0p35 l=20
XRW2D dnw_m2d vdd vss sky130_fd_pr__res_high_po_0p35 l=20
XRW3A dnw_m3a vdd vss sky130_fd_pr__res_high_po_0p35 l=17
XRW3B dnw_m3b vdd vss sky130_fd_pr__res_high_po_0p35 l=17
XRW3C dnw_m3c vdd vss sky130_fd_pr__res_high_po_0p35 l=17
XRW3D dnw_m3d vdd vss sky130_fd_pr__res_high_po_0p35 l=17

* Rds across every member holds the inner nodes at 0 V between modes. It is
* 3.9 kohm, 24 times a member's off impedance at 2.44 GHz, because the inner
* nodes carry the compensation and body capacitors, and at 40 kohm a body
* stepped while its stack was off settled with a 30 ns tail.
XRDS2A ant m2_1 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS2B m2_1 m2_2 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS2C m2_2 m2_3 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS2D m2_3 rx vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS3A tx m3_1 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS3B m3_1 m3_2 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS3C m3_2 m3_3 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS3D m3_3 tx_return vss sky130_fd_pr__res_high_po_0p35 l=3

* Each inner node loads to ground through its members' junctions and wells,
* so the member next to the RF node would take most of the swing. MIM
* capacitors across the upper members carry that current past them. Sized
* with the body capacitors below, at +15 dBm into a matched ANT the members
* then hold 0.40 to 0.47 V each at tt, not 0.30 to 1.12 V.
XC2A ant m2_1 sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
XC2B m2_1 m2_2 sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
XC2C m2_2 m2_3 sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XC3A tx m3_1 sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XC3B m3_1 m3_2 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XC3C m3_2 m3_3 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

* An off member's body lags its drain and source, most where the member sits
* high in the stack, so its junction to the lower of the two went 0.32 V
* forward at tt. A capacitor from each upper body to its member's drain pulls
* the body back to the middle. Bottom plates face the drains.
XCB2A body_m2a ant sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9
XCB2B body_m2b m2_1 sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0
XCB2C body_m2c m2_2 sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XCB3A body_m3a tx sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
XCB3B body_m3b m3_1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCB3C body_m3c m3_2 sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

* M4 rx shunt, as in jalousie
XM4 rx rx_return g_rx_shunt body_m4 dnw_m4 vss switch_arm nf=60

* antenna bleed
XRBLEED ant vss vss sky130_fd_pr__res_high_po_0p35 l=54

.ends jalousie_hp_core
