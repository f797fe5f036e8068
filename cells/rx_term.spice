.subckt rx_term pad vss
xbody pad vss sky130_fd_pr__res_generic_po w=4 l=3.8 r=4.2 $ 4 um wide for the line current, 3.8 squares plus two heads for 50 ohm
cw_pad pad vss 6f $ wire load, estimated: 20 um of met2 to the pad
.ends rx_term
