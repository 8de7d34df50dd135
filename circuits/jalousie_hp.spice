* jalousie_hp top level: the stacked core, its wells, the gate driver and the tanks

.include jalousie_hp_core.spice
.include core_wiring_hp.spice
.include wells_hp.spice
.include gate_driver_hp.spice
.include tanks.spice

.subckt jalousie_hp tx ant rx en_tx en_rx vdd vss

* The core floats the deep n-wells of M1 and of every stack member on its own
* Rw, and M4's is tied to VDD here.
XCORE tx_pin ant_pin rx_pin tx_return_pin rx_return_pin g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m2c dnw_m2c body_m2d dnw_m2d
+ body_m3a dnw_m3a body_m3b dnw_m3b body_m3c dnw_m3c body_m3d dnw_m3d body_m4 vdd vdd vss jalousie_hp_core
XWIRING tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss core_wiring_hp
XWELLS body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m2c dnw_m2c body_m2d dnw_m2d
+ body_m3a dnw_m3a body_m3b dnw_m3b body_m3c dnw_m3c body_m3d dnw_m3d body_m4 vdd vss wells_hp

XDRIVER en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss gate_driver_hp

* Tuned on the extraction at tt, from 8 to 16 nH: 10 nH gave the lowest TX
* loss, and 8 nH the lowest RX loss and the best antenna match in RX mode.
XTANKS tx rx vss tanks l1=10n l2=8n
.ends jalousie_hp
