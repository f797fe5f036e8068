.subckt tx_ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck625 ck625b ck312 ck312b ck156 ck156b q vdd vss
* bit k of a word leaves in slot k, d0 first; the word must change while ck156 is high
xfirst04 d0 d4 ck156 ck156b pair04 vdd vss tx_mux2
xfirst26 d2 d6 ck156 ck156b pair26 vdd vss tx_mux2
xfirst15 d1 d5 ck156 ck156b pair15 vdd vss tx_mux2
xfirst37 d3 d7 ck156 ck156b pair37 vdd vss tx_mux2
xsecond_even pair04 pair26 ck312 ck312b even vdd vss tx_mux2
xsecond_odd pair15 pair37 ck312 ck312b odd vdd vss tx_mux2
xlast even odd ck625 ck625b q vdd vss tx_mux2
cw_pair04 pair04 vss 2f $ wire load, estimated: 15 um of met1 between tree stages
cw_pair26 pair26 vss 2f $ wire load, estimated: 15 um of met1 between tree stages
cw_pair15 pair15 vss 2f $ wire load, estimated: 15 um of met1 between tree stages
cw_pair37 pair37 vss 2f $ wire load, estimated: 15 um of met1 between tree stages
cw_even even vss 2f $ wire load, estimated: 15 um of met1 between tree stages
cw_odd odd vss 2f $ wire load, estimated: 15 um of met1 between tree stages
.ends tx_ser8
