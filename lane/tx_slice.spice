.subckt tx_slice d0 d1 d2 d3 d4 d5 d6 d7 ck625 ck625b ck312 ck312b ck156 ck156b pad vdd vddq vss
xserialiser d0 d1 d2 d3 d4 d5 d6 d7 ck625 ck625b ck312 ck312b ck156 ck156b serial vdd vss tx_ser8
xdriver serial pad vdd vddq vss tx_driver
cw_serial serial vss 3f $ wire load, estimated: 20 um of met1 from the last mux to the driver
.ends tx_slice
