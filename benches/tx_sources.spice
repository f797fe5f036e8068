.subckt tx_clocks ck625 ck625b ck312 ck312b ck156 ck156b vddb vss
* every clock rises at t = 0, so each slower clock changes on a rising edge of ck625
* change word n on d0 to d7 at 1.6 + 6.4n ns, the middle of ck156 high, where the first stage has equal setup and hold margins.
* bit k of word n then leaves in the pad slot that starts at 5.6 + 0.8 (8n + k) ns, plus the transmit delay.
vsource625 raw625 vss pulse(0 {vdd} 0 40p 40p 760p 1.6n)
vsource625b raw625b vss pulse({vdd} 0 0 40p 40p 760p 1.6n)
vsource312 raw312 vss pulse(0 {vdd} 0 40p 40p 1560p 3.2n)
vsource312b raw312b vss pulse({vdd} 0 0 40p 40p 1560p 3.2n)
vsource156 raw156 vss pulse(0 {vdd} 0 40p 40p 3160p 6.4n)
vsource156b raw156b vss pulse({vdd} 0 0 40p 40p 3160p 6.4n)

* two kit inverters per phase
xfirst625 raw625 vss vss vddb vddb mid625 sky130_fd_sc_hd__inv_4
xlast625 mid625 vss vss vddb vddb ck625 sky130_fd_sc_hd__inv_4
xfirst625b raw625b vss vss vddb vddb mid625b sky130_fd_sc_hd__inv_4
xlast625b mid625b vss vss vddb vddb ck625b sky130_fd_sc_hd__inv_4
xfirst312 raw312 vss vss vddb vddb mid312 sky130_fd_sc_hd__inv_4
xlast312 mid312 vss vss vddb vddb ck312 sky130_fd_sc_hd__inv_4
xfirst312b raw312b vss vss vddb vddb mid312b sky130_fd_sc_hd__inv_4
xlast312b mid312b vss vss vddb vddb ck312b sky130_fd_sc_hd__inv_4
xfirst156 raw156 vss vss vddb vddb mid156 sky130_fd_sc_hd__inv_4
xlast156 mid156 vss vss vddb vddb ck156 sky130_fd_sc_hd__inv_4
xfirst156b raw156b vss vss vddb vddb mid156b sky130_fd_sc_hd__inv_4
xlast156b mid156b vss vss vddb vddb ck156b sky130_fd_sc_hd__inv_4
.ends tx_clocks
