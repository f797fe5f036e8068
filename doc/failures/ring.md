# Ring failures

## Long PMOS bias devices

The first bias used PMOS mirrors of 1 um by 0.5 um. At 50 uA the PMOS diode needed a source-gate voltage of 1.35 V, which left the starving devices no headroom, and the free half period in band 0 ran past 1,100 ps at ss_cold. The kit's PMOS at 0.5 um has a threshold near 1 V. The starving devices and diodes were made 3 um wide per finger at 0.5 um, which also cut the spread of the half period between ss_cold and ff_hot from 1.28 to 1.20.

## Unequal rising and falling delays

With equal nominal source and sink currents, the tap steps inside a half period alternated between about 240 ps and 193 ps, because a falling core edge took longer than a rising one. The stage sink was widened from 1.5 um to 1.7 um a finger and the source narrowed from 3 um to 2.75 um. The steps are now within about 20 ps of each other in the kept band.

## Dummy stage lighter than stage 0

The dummy first stage carried the gate load of one following stage, while core0 drives stage 1 and the balancing copy beside it. The dummy switched about 25 ps early and the lag flag read 1 at a free half period of 897 ps. The dummy now carries two stage input loads.
