.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck625 ck625b ck312 ck312b ck156 ck156b near1 near3 far1 far3
+ band0 band1 iref sel0 sel1 sel2 dly0 dly1 dly2 dly3 dly4 dly5
+ codee0 codee1 codee2 codee3 codee4 codeo0 codeo1 codeo2 codeo3 codeo4
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 cke4_0 cke4_1 cke4_2 cke4_3 cko4_0 cko4_1 cko4_2 cko4_3 wck lag vdd vddq vss

* transmit
xdata d0 d1 d2 d3 d4 d5 d6 d7 ck625 ck625b ck312 ck312b ck156 ck156b txpad vdd vddq vss tx_slice
xclock ck625 ck625b txclock vdd vddq vss tx_clock
xtxpad txpad vdd vss pad_esd
xtxclockpad txclock vdd vss pad_esd

* interposer
xroute near1 txpad near3 far1 rxpad far3 vss ch_long
xclockroute txclock rxclock vss ch_clock

* receive
xrxpad rxpad vdd vss pad_esd
xrxterm rxpad vss rx_term
xrxclockpad rxclock vdd vss pad_esd
xrxclockterm rxclock vss rx_term
xbit rxpad cke cko codee0 codee1 codee2 codee3 codee4 codeo0 codeo1 codeo2 codeo3 codeo4
+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 cke4_0 cke4_1 cke4_2 cke4_3 cko4_0 cko4_1 cko4_2 cko4_3 vdd vddq vss rx_slice
xclocks rxclock band0 band1 iref sel0 sel1 sel2 dly0 dly1 dly2 dly3 dly4 dly5 cke cko wck lag vdd vss clock_path
.ends lane
