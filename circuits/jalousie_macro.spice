* jalousie analog macro: the drawn core with its gate driver beside it

.include jalousie_core.spice
.include gate_driver.spice

.subckt jalousie_macro tx ant rx tx_return rx_return en_tx en_rx
+ body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vdd vss
XCORE tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss jalousie_core
XDRIVER en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss gate_driver
.ends jalousie_macro
