.subckt pad_esd pad vdd vss
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=32 $ n+ to p-well clamp, 6 x 10 um
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=32 $ p+ to n-well clamp, same outline as the lower diode
cw_pad pad vss 60f $ wire load, estimated: 50 um square pad stack, met1 bottom plate over field oxide
.ends pad_esd
