.subckt rx_slice pad cke cko codee0 codee1 codee2 codee3 codee4 codeo0 codeo1 codeo2 codeo3 codeo4 qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 cke4_0 cke4_1 cke4_2 cke4_3 cko4_0 cko4_1 cko4_2 cko4_3 vdd vddq vss

* even half
xladder_even codee0 codee1 codee2 codee3 codee4 ref_even vdd vddq vss rx_ladder
xslicer_even pad ref_even cke decision_even decision_even_b vdd vss rx_slicer
xdivider_even cke cke4_0 cke4_1 cke4_2 cke4_3 vdd vss rx_div4
xdemux_even decision_even cke4_0 cke4_1 cke4_2 cke4_3 qe0 qe1 qe2 qe3 vdd vss rx_demux4

* odd half
xladder_odd codeo0 codeo1 codeo2 codeo3 codeo4 ref_odd vdd vddq vss rx_ladder
xslicer_odd pad ref_odd cko decision_odd decision_odd_b vdd vss rx_slicer
xdivider_odd cko cko4_0 cko4_1 cko4_2 cko4_3 vdd vss rx_div4
xdemux_odd decision_odd cko4_0 cko4_1 cko4_2 cko4_3 qo0 qo1 qo2 qo3 vdd vss rx_demux4

cw_pad pad vss 8f $ wire load, estimated: 80 um of met2 from the pad to both slicers
cw_cke cke vss 4f $ wire load, estimated: 40 um of met1 to the even slicer and divider
cw_cko cko vss 4f $ wire load, estimated: 40 um of met1 to the odd slicer and divider
.ends rx_slice
