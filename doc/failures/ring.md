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

A guard on the lag flag cannot make up for this drift. At ss_cold the flag would have to read 1 above 870 ps to drop band 3 at the low supply, while band 0 at ff_hot runs at 851 ps and would then lag too, leaving no band. No guard was added, and the drift figures stay unmet at ss_cold and ss_hot.
