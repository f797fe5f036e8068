* one segment is 0.5 mm of route. Each line has 7 ohm/mm at dc, and the three series r-l pairs raise it with frequency in place of the skin effect.
.subckt ch_clock_segment a1 a2 a3 b1 b2 b3 vss
rdc1 a1 s1 3.5
rskin1a s1 t1 1.0
lskin1a s1 t1 0.25n
rskin1b t1 u1 1.2
lskin1b t1 u1 0.1n
rskin1c u1 v1 2.0
lskin1c u1 v1 0.04n
lself1 v1 b1 0.25n
rdc2 a2 s2 3.5
rskin2a s2 t2 1.0
lskin2a s2 t2 0.25n
rskin2b t2 u2 1.2
lskin2b t2 u2 0.1n
rskin2c u2 v2 2.0
lskin2c u2 v2 0.04n
lself2 v2 b2 0.25n
rdc3 a3 s3 3.5
rskin3a s3 t3 1.0
lskin3a s3 t3 0.25n
rskin3b t3 u3 1.2
lskin3b t3 u3 0.1n
rskin3c u3 v3 2.0
lskin3c u3 v3 0.04n
lself3 v3 b3 0.25n
* magnetic coupling
kmutual12 lself1 lself2 0.15
kmutual23 lself2 lself3 0.15
kmutual13 lself1 lself3 0.03

* capacitance to ground and neighbours
cground1 b1 vss 40f
cground2 b2 vss 40f
cground3 b3 vss 40f
cmutual12 b1 b2 62f
cmutual23 b2 b3 62f
cmutual13 b1 b3 4f

* dielectric loss
rloss1 b1 d1 4k
closs1 d1 vss 8f
rloss2 b2 d2 4k
closs2 d2 vss 8f
rloss3 b3 d3 4k
closs3 d3 vss 8f
.ends ch_clock_segment

* both neighbours are shields tied to vss at every segment
.subckt ch_clock a b vss
xsegment1 vss a vss vss n1_2 vss vss ch_clock_segment
xsegment2 vss n1_2 vss vss n2_2 vss vss ch_clock_segment
xsegment3 vss n2_2 vss vss n3_2 vss vss ch_clock_segment
xsegment4 vss n3_2 vss vss n4_2 vss vss ch_clock_segment
xsegment5 vss n4_2 vss vss n5_2 vss vss ch_clock_segment
xsegment6 vss n5_2 vss vss n6_2 vss vss ch_clock_segment
xsegment7 vss n6_2 vss vss n7_2 vss vss ch_clock_segment
xsegment8 vss n7_2 vss vss n8_2 vss vss ch_clock_segment
xsegment9 vss n8_2 vss vss n9_2 vss vss ch_clock_segment
xsegment10 vss n9_2 vss vss b vss vss ch_clock_segment
.ends ch_clock
