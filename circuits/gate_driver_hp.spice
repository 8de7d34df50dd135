* jalousie_hp gate driver: gate_driver with the stacks' wider output stages

.include gate_driver.spice

* A stack's gate line carries eight times the gate capacitance of one
* jalousie arm, so the output stages take eight fingers each. The drawn cell
* has no parameters, so this wrapper is what LVS and the extraction match.
.subckt gate_driver_hp en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss
XDRIVER en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss gate_driver series=8 shunt=8
.ends gate_driver_hp
