channel insertion loss and far-end coupling, every end in 50 ohm
.include $ROOT/lane/ch_long.spice
.include $ROOT/lane/ch_short.spice
.include $ROOT/lane/ch_clock.spice

* victim through the long route
vthrough through_source 0 dc 0 ac 2
rthrough_source through_source through_a2 50
rthrough_a1 through_a1 0 50
rthrough_a3 through_a3 0 50
rthrough_b1 through_b1 0 50
rthrough_b2 through_b2 0 50
rthrough_b3 through_b3 0 50
xthrough through_a1 through_a2 through_a3 through_b1 through_b2 through_b3 0 ch_long

* far end of the victim, first neighbour driven
vfirst first_source 0 dc 0 ac 2
rfirst_source first_source first_a1 50
rfirst_a2 first_a2 0 50
rfirst_a3 first_a3 0 50
rfirst_b1 first_b1 0 50
rfirst_b2 first_b2 0 50
rfirst_b3 first_b3 0 50
xfirst first_a1 first_a2 first_a3 first_b1 first_b2 first_b3 0 ch_long

* far end of the victim, second neighbour driven
vsecond second_source 0 dc 0 ac 2
rsecond_source second_source second_a3 50
rsecond_a1 second_a1 0 50
rsecond_a2 second_a2 0 50
rsecond_b1 second_b1 0 50
rsecond_b2 second_b2 0 50
rsecond_b3 second_b3 0 50
xsecond second_a1 second_a2 second_a3 second_b1 second_b2 second_b3 0 ch_long

* short route
vshort short_source 0 dc 0 ac 2
rshort_source short_source short_a2 50
rshort_a1 short_a1 0 50
rshort_a3 short_a3 0 50
rshort_b1 short_b1 0 50
rshort_b2 short_b2 0 50
rshort_b3 short_b3 0 50
xshort short_a1 short_a2 short_a3 short_b1 short_b2 short_b3 0 ch_short

* shielded clock route
vclock clock_source 0 dc 0 ac 2
rclock_source clock_source clock_a 50
rclock_b clock_b 0 50
xclock clock_a clock_b 0 ch_clock

.control
ac dec 40 10meg 20g
let loss_db = -db(v(through_b2))
let short_db = -db(v(short_b2))
let clock_db = -db(v(clock_b))
let first_db = db(v(first_b2))
let second_db = db(v(second_b2))
set wr_singlescale
set wr_vecnames
wrdata channel_ac.txt loss_db short_db clock_db first_db second_db
meas ac channel_loss_db find loss_db at=625meg
meas ac ch_short_loss_db find short_db at=625meg
meas ac ch_clock_loss_db find clock_db at=625meg
meas ac channel_fext_first_db find first_db at=625meg
meas ac channel_fext_second_db find second_db at=625meg
let channel_fext_db = min(channel_fext_first_db, channel_fext_second_db)
echo "channel_fext_db = $&channel_fext_db"
.endc
.end
