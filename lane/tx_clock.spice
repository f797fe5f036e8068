.subckt tx_clock ck625 ck625b pad vdd vddq vss
* pad high while ck625 is low, so its edges leave with the data edges
xreplica vdd vss ck625 ck625b serial vdd vss tx_mux2
xdriver serial pad vdd vddq vss tx_driver
cw_serial serial vss 3f $ wire load, estimated: 20 um of met1 from the last mux to the driver
.ends tx_clock
