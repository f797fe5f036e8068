# Ring failures

## Long PMOS bias devices

The first bias used PMOS mirrors of 1 um by 0.5 um. At 50 uA the PMOS diode needed a source-gate voltage of 1.35 V, which left the starving devices no headroom, and the free half period in band 0 ran past 1,100 ps at ss_cold. The kit's PMOS at 0.5 um has a threshold near 1 V. The starving devices and diodes were made 3 um wide per finger at 0.5 um, which also cut the spread of the half period between ss_cold and ff_hot from 1.28 to 1.20.

## Unequal rising and falling delays

With equal nominal source and sink currents, the tap steps inside a half period alternated between about 240 ps and 193 ps, because a falling core edge took longer than a rising one. The stage sink was widened from 1.5 um to 1.7 um a finger and the source narrowed from 3 um to 2.75 um. The steps are now within about 20 ps of each other in the kept band.

## Dummy stage lighter than stage 0

The dummy first stage carried the gate load of one following stage, while core0 drives stage 1 and the balancing copy beside it. The dummy switched about 25 ps early and the lag flag read 1 at a free half period of 897 ps. The dummy now carries two stage input loads.

## Supply drift of the kept band

The band is kept at one supply and the ring may then run anywhere within 5 % of it. At ss_cold the free half period of band 3 falls from 870.5 ps at 5 % low to 784.6 ps at 5 % high, so a band kept at the low supply runs under 800 ps at the high one. The drift is 10 % at ss_cold, 7 % at ss_hot, 2 % at tt and under 1 % at ff_hot, so it follows the threshold voltages against the supply. The core nodes reach their rails and the stage rails droop by only 0.18 to 0.27 V at ss_cold, so the starving sources are not the devices that set the current there.

Short runs of band 3 at ss_cold and band 1 at tt tried these changes, each against the cell as it stands.

| Change | ss_cold, 5 % low to 5 % high (ps) | tt, 5 % low to 5 % high (ps) | Outcome |
|---|---|---|---|
| none | 873 to 789 | 843 to 827 | reference |
| low-threshold PMOS in the stage sources and both PMOS mirror devices | 950 to 856 | 881 to 838 | drift grows at tt |
| inverting pair twice as wide | 959 to 898 | 971 to 969 | drift cut to 6.5 %, every band slower |
| cross coupling halved | 857 to 757 | 783 to 753 | drift grows |
| stage sources and sinks three times as wide | 722 to 637 | 662 to 643 | drift grows |
| low-threshold inverting pair and cross coupling | 961 to 939 | 1,084 to 1,098 | ff_hot slower than ss_cold |
| starving devices moved between the switches and the outputs | no oscillation | no oscillation | the cross coupling then pulls through the same starving devices as the inverting pair |

None of them keeps the band spread and the rising and falling balance while cutting the drift, so the cell is unchanged. Wider stage sources raise the drift and wider inverting devices lower it, which points at the charge held on the stage rails. The rails recharge to the supply between edges and hand that charge to the output at the start of each edge.

A guard on the lag flag cannot make up for this drift. At ss_cold the flag would have to read 1 above 870 ps to drop band 3 at the low supply, while band 0 at ff_hot runs at 851 ps and would then lag too, leaving no band. No guard was added.

## Supply sink in the reference

The half period falls as vdd rises, so a starving current that rises with vdd would add to the drift. A current that rises with vdd is therefore taken from iref ahead of the reference diode, and the diode has nine units instead of ten to give the lost current back. The sink is a long PMOS with its gate at vss, mirrored out of iref and capped by a PMOS copy of the reference, so it follows vdd where the devices are slow and stops rising where they are fast.

A resistor in series with one or two diodes was tried first as the sink in DC runs of the reference alone. It took the most current with the steepest slope at ff_hot and almost none at ss_cold, which is the opposite of what the ring needs, and it was not put in the ring.

Ring runs of the sink with three caps gave these least half periods.

| Cap, share of the reference | ss_cold (ps) | ss_hot (ps) | tt (ps) | ff_hot (ps) |
|---|---|---|---|---|
| none (two thirds, never reached) | 827.0 | not run | not run | 765.6 |
| 0.22 | 807.2 | 799.5 | 807.2 | 832.6 |
| 0.25 | 813.1 | 804.9 | 812.0 | 788.8 |
| 0.24, kept | 813.8 | 805.8 | 813.4 | 841.6 |

Without the cap the sink reversed the drift at ff_hot to 7 % the other way. A cap of 0.22 left ss_hot short, and a cap of 0.25 put band 2 at ff_hot at 801 ps at the high supply and 789 ps at the low one. The kept cap passes by margins of 6 to 14 ps at the slow corners and tt, so the drift is reduced rather than removed. It is 6.6 % at ss_cold and 4.4 % at ss_hot, and a band that lands within that of 800 ps at one supply extreme would still fail.

