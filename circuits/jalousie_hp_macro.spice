* jalousie_hp analog macro: the stacked core with its gate driver beside it

.include jalousie_hp_core.spice
.include gate_driver_hp.spice

.subckt jalousie_hp_macro tx ant rx tx_return rx_return en_tx en_rx
+ body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m2c dnw_m2c body_m2d dnw_m2d
+ body_m3a dnw_m3a body_m3b dnw_m3b body_m3c dnw_m3c body_m3d dnw_m3d body_m4 dnw_m4 vdd vss
XCORE tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m2c dnw_m2c body_m2d dnw_m2d
+ body_m3a dnw_m3a body_m3b dnw_m3b body_m3c dnw_m3c body_m3d dnw_m3d body_m4 dnw_m4 vdd vss jalousie_hp_core

XDRIVER en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss gate_driver_hp
.ends jalousie_hp_macro
