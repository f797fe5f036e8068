* one segment is 0.5 mm of route. Each line has 7 ohm/mm at dc, and the three series r-l pairs raise it with frequency in place of the skin effect.
.subckt ch_short_segment a1 a2 a3 b1 b2 b3 vss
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
.ends ch_short_segment

.subckt ch_short a1 a2 a3 b1 b2 b3 vss
xsegment1 a1 a2 a3 n1_1 n1_2 n1_3 vss ch_short_segment
xsegment2 n1_1 n1_2 n1_3 n2_1 n2_2 n2_3 vss ch_short_segment
xsegment3 n2_1 n2_2 n2_3 b1 b2 b3 vss ch_short_segment
.ends ch_short
