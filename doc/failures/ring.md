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


## Supply sink too weak at ss_hot

Once the ring deck measured after the starved stages settle, band 3 at ss_hot, kept at the low supply with 837.9 ps, ran at 798.4 ps at the high supply, under the 800 ps of the supply drift row. At ss_cold band 3 ran at 867.6 ps at the low supply, above the 860 ps of the band window. The sink took only 5 to 8 uA out of iref, and the mirror legs gave about half of that back, because their drain voltage follows vdd while the diode's does not. The base leg's current fell by 1.8 % across the supply range at both slow corners, against a drift of 5 % at ss_hot and 7 % at ss_cold in band 3. In DC runs of the reference alone, the cap decided how much of the sink's rise reached typical. With three sense units and a cap well above the sense current, the base leg fell by 11.9 % across the supply range at ss_cold but also by 4.2 % at tt.

The sense device now has three units, the cap is ten units against a diode of six, and the reference diode has seven units so that the legs get back what the sink takes. The sink then takes 14 to 18 uA across the supply range at ss_cold and stays within 2 uA of 19 uA at tt and ff_hot, where it runs against the cap. The base leg's current falls by 8.3 % at ss_cold, 6.3 % at ss_hot, 1.9 % at tt and 0.1 % at ff_hot across the supply range. Every band runs slower, by 4 to 5 % at tt and ff_hot and by 1 to 3 % at the slow corners, so the corners sit closer together and each keeps a band well inside the window.

Schematic runs of the ring deck tried these sinks, each with the cell otherwise as before, the cell before in build/ringwork/base and the trials in build/ringwork/scratch. The figures are the least and greatest half period of the kept bands over the supply range, in ps.

| Sense units, cap over its diode, reference diode units | tt | ss_cold | ss_hot | ff_hot | Outcome |
|---|---|---|---|---|---|
| 1, 5/7, 9 (before) | 806.2 to 810.1 | 808.2 to 867.6 | 798.4 to 868.3 | 832.7 to 844.6 | ss_hot fails |
| 2, 8/7, 8 | 817.1 to 820.0 | 817.0 to 862.6 | 810.4 to 841.0 | 792.1 to 858.9 | band 2 at ff_hot kept at the high supply runs under 800 ps at the low one |
| 3, 14/7, 7 | 811.5 to 835.0 | 856.2 to 865.8 | 846.6 to 855.8 | 805.9 to 822.9 | band 3 kept at tt and ff_hot, tt drifts 2.8 % the other way |
| 3, 12/7, 7 | 836.6 to 848.7 | 836.9 to 858.8 | 831.1 to 844.0 | 820.2 to 835.0 | band 3 at tt reaches 798.2 ps at the high supply |
| 3, 13/8, 7 | 829.9 to 836.3 | 827.7 to 857.8 | 823.1 to 842.7 | 808.9 to 822.3 | ff_hot 4 ps above 805 ps |
| 3, 10/6, 7, kept | 830.9 to 841.7 | 831.4 to 856.5 | 825.7 to 841.6 | 813.4 to 827.6 | every corner holds |

The drift of the kept band is now 1.3 % at tt, 3.0 % at ss_cold, 1.9 % at ss_hot and 1.7 % at ff_hot, with the half period rising with vdd at tt and ff_hot. The faster band next to the kept one stays at or under 791.8 ps (band 3 at tt, high supply), and in start-up runs of band 2 after a 5 ns supply ramp at each corner (build/ringwork/scratch/startup_D) the ring settles within about seven half periods, as the cell before did. The ring and ring_lag decks run as many time steps as before, 17,212 and 3,046 against 16,792 and 3,038 at tt.

The figures of the kept cell come from the schematic runs of `python3 -m apulse.bench blocks --only ring,ring_lag` in build/ringwork/sinkD at each corner.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ring_drift_min_ps | 830.9 | 831.4 | 825.7 | 813.4 |
| ring_drift_max_ps | 841.7 | 856.5 | 841.6 | 827.6 |
| ring_band | 2 | 3 | 3 | 2 |
| ring_lag_ok | 1 | 1 | 1 | 1 |
| ring_step_ps | 206.8 | 211.8 | 204.6 | 198.2 |
| ring_reset_step_ps | 179.7 | 164.4 | 185.9 | 204.9 |
| ring_pj | 4.496 | 4.021 | 4.150 | 5.237 |

A sink that is a fixed current rather than a share of iref also carries any error of iref into the band current 1.5 to 1.6 times over. The benches drive iref from an ideal 50 uA, so this was not run.
