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

## Bands and lag floor over the whole supply range

The specification's supply range is 1.71 to 1.89 V at every corner, and iref may lie anywhere from 47.5 to 52.5 uA. The ring deck and the lag deck now step the supply over that range and load each tap with `tap_load copies=16` and 200 fF of wire. With the pmos bias diode of 2.61 um a unit, the ring deck gave these half periods (ps) on the extracted ring, in the kept band at 800 ps.

| Case | 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| ss_cold, 47.5 uA, band 3 | 882.5 | 845.8 | 821.3 |
| ss_cold, 52.5 uA, band 3 | 840.7 | 802.0 | 773.8 |
| ff_hot, 52.5 uA, band 0 | 785.6 | not run | 789.6 |

The kept band drifted by 61 to 67 ps at ss_cold, so the floor had to be near 867 ps, while band 0 at ff_hot with the higher iref ran at 786 ps, so no band would have been kept there. No spacing of the four bands could hold both.

### Arithmetic

A band is kept at one end of the supply range when it is the fastest at or above the flag's floor F. It then lies between F and F times the band ratio r, and moves by the drift d at the other end. The ceiling needs F r (1 + d) under 1,000 ps, and band 0 in the fastest case (ff_hot, 52.5 uA) must stay at or above F. Band 3 in the slowest case (ss_cold, 47.5 uA, 1.71 V) is kept whenever it lies above F, so it must also stay under 1,000 ps.

With the narrow diode the slowest band 3 (882.5 ps) and the fastest band 0 (785.6 ps) stand 1.123 apart. Slowing every band by a factor s moves the drift with it, so band 0 needs 785.6 s at or above 800 + 67 s and band 3 needs 882.5 s under 1,000, which leaves s between 1.113 and 1.133. A wider diode starves the stages further, and that also cuts the drift, because the starving devices then set more of each edge and the inverting pair's overdrive less. With the diode at 3.2 um a unit the stage current falls by 18 % and the figures become these.

| Figure | Value |
|---|---|
| largest drift of a kept band (ss_cold, 52.5 uA) | 43.6 ps (906.5 to 862.9) |
| floor F, 800 ps plus that drift, rounded up | 850 ps |
| band 0, fastest case (ff_hot, 52.5 uA, 1.71 V) | 882.5 ps, above F |
| band 3, slowest case (ss_cold, 47.5 uA, 1.71 V) | 961.9 ps, under 1,000 |
| band ratio at ss_cold and at ff_hot | 1.04 to 1.07 |
| F r (1 + d) | 850 x 1.07 x 1.05 = 955 ps |

The largest drift of a kept band is now 4.8 % at ss_cold, 3.5 % at ss_hot, 1.2 % at tt and 1.9 % at ff_hot, where the half period rises with the supply. No change to the supply sink or a regulated rail was needed.

### Attempts

| Change | Result | Outcome |
|---|---|---|
| diode 2.61 um (before) | ss_cold drift 67 ps, ff_hot band 0 at 52.5 uA 785.6 ps | no band at ff_hot with the higher iref under a floor of 867 ps |
| diode 3.6 um | ss_cold drift 26 to 29 ps, band 3 at 47.5 uA and 1.71 V 1,017 ps | over the ceiling at ss_cold |
| diode 3.2 um, kept | ss_cold drift 38 to 44 ps, every corner keeps a band between 850 and 962 ps | held |

The ring deck runs the trials above on copies of the extracted netlist with the diode's width changed in place (build/explore), and the kept cell on the drawn and extracted ring.

### Ring deck figures

`signoff sim signoff/ring.toml ring --corner CORNER` on commit ecec492, on the extracted ring of the kept cell, with the floor at 850 ps. The kept band is the one kept at 1.71 V and at 1.89 V, each run at 1.71, 1.80 and 1.89 V.

| Corner | iref (uA) | kept bands | half period at 1.71, 1.80, 1.89 V (ps) |
|---|---|---|---|
| tt | 47.5 | 3 | 869.2, 861.8, 858.6 |
| tt | 52.5 | 2 | 851.1, 848.3, 845.8 |
| ss_cold | 47.5 | 3 | 961.9, 938.6, 923.3 |
| ss_cold | 52.5 | 3 | 906.5, 881.1, 862.9 |
| ss_hot | 47.5 | 3 | 939.9, 923.9, 914.3 |
| ss_hot | 52.5 | 3 | 892.1, 873.5, 860.7 |
| ff_hot | 47.5 | 1 | 891.2, 896.5, 903.3 |
| ff_hot | 52.5 | 0 | 882.5, 891.7, 899.2 |

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ring.drift_min_ps (at least 800) | 845.8 | 862.9 | 860.7 | 882.5 |
| ring.drift_max_ps | 899.6 | 961.9 | 939.9 | 903.3 |
| band kept at the corner's own vdd and 50 uA | 2 | 3 | 3 | 1 |
| ring_pj, that band (pJ a unit interval) | 6.68 | 5.52 | 5.87 | 7.88 |

The deck steps down from band 3 at each end and stops at the first band at or above the floor, so a band faster than the kept one is run only where it was needed to reject it. The four corners took 190 CPU s (user time of the four `signoff sim` runs, each with its own start-up), against 159 CPU s for the deck before, which ran every band at three supplies around the corner's own vdd with 250 fF tap loads. Running every band at every supply and both iref ends took 123 CPU s at ss_cold alone, and a time step of 50 ps in place of 10 ps moved the half periods by 5 to 12 ps, so neither was kept.

## Tap buffers for the real load

With sixteen phase selects' inputs and 200 fF of wire on each tap, the tap's last inverter of three units gave edges of 322 ps rising and 173 ps falling (20 to 80 %) at ss_cold, where 250 fF gave 232 and 130 ps. The last inverter now has five units and the middle one 4 by 2 um, which gives 198 and 116 ps at ss_cold (`python3 -m apulse.bench blocks --corner ss_cold --only ring_lag` on commit ecec492, extracted ring). The tap input is unchanged, so the core nodes carry the same load. The wider tap output moved the last tap's output line onto the right-hand vss strap, and the straps and the bias block now sit 0.9 um further right.

### Lag deck figures

`python3 -m apulse.bench blocks --corner CORNER --only ring_lag` on commit ecec492, on the extracted ring with the edge generator's sample at 0.38 um. The free half periods are those of the deck's free running copy at 50 uA, in ps, bands 0 to 3.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| half periods at 1.71 V | 997.2, 940.9, 888.8, 848.0 | 1,084.1, 1,026.4, 976.4, 937.1 | 1,050.7, 1,003.4, 955.7, 921.4 | 930.3, 878.7, 829.3, 788.4 |
| half periods at 1.89 V | 1,006.8, 943.2, 883.2, 834.8 | 1,077.6, 1,008.6, 947.0, 895.4 | 1,054.3, 997.7, 938.0, 894.2 | 942.6, 886.2, 831.2, 785.5 |
| band kept at 1.71 V and at 1.89 V | 2, 2 | 3, 3 | 3, 3 | 1, 1 |
| blocks.supply_drift_ps (at least 800) | 883.2 | 895.4 | 894.2 | 878.7 |
| blocks.band_ceiling_ps (at most 1,000) | 888.8 | 937.1 | 921.4 | 886.2 |
| drift of the kept band (ps) | 5.7 | 41.7 | 27.2 | 7.5 |
| blocks.ring_lag_ok | 1 | 1 | 1 | 1 |
| ring_band at the corner's own vdd | 2 | 3 | 3 | 1 |
| ring_step_ps, ring_reset_step_ps | 226.6, 119.2 | 238.3, 84.5 | 232.2, 102.5 | 218.1, 144.7 |
| tap edges, rising and falling (ps) | 157.5, 111.1 | 197.8, 116.2 | 182.2, 151.4 | 138.3, 112.3 |
| CPU s of the lag runs | 84.3 (three) | 51.0 (two) | 46.5 (two) | 49.3 (two) |

Before these changes the lag deck ran once a corner, 18.4 CPU s at ss_cold. The kept bands now run further above the clock's half period, so the step across a reset is shorter, 84.5 ps at ss_cold against 139.2 ps in the lag deck before these changes.

### Lag deck at the ends of iref

The blocks bench runs the lag deck at 50 uA only. Its runs of commit ecec492 were repeated from their run folders with both iref sources of the deck's copy set to another current (build/lagx), to see the real flag keep a band at the ends of iref's range. Every case kept a band between the floor and the ceiling, and the flag read 1 in every band under 850 ps.

| Corner, iref | Bands kept at 1.71 and 1.89 V | Least and greatest half period of the kept bands (ps) |
|---|---|---|
| tt, 52.5 uA | 1, 1 | 905.3, 907.8 |
| ss_cold, 47.5 uA | 3, 3 | 927.8, 967.7 |
| ff_hot, 47.5 uA | 1, 1 | 911.2, 923.3 |
| ff_hot, 52.5 uA | 0, 0 | 896.0, 908.9 |
| ss_hot, 58 uA | 2, 1 | 854.8, 913.9 |

At ff_hot with 52.5 uA band 1 ran at 846.3 and 853.4 ps and lagged, so the flag's floor there lies above 853 ps at 1.89 V. The run at ss_hot with 58 uA, beyond iref's range, puts the floor there between 856.8 and 882.7 ps at 1.71 V and between 854.8 and 900.3 ps at 1.89 V.

The lag deck's free running copy and the ring deck disagree by 5 to 17 ps in the same band, corner and current, for example 886.2 against 869.5 ps for band 1 at ff_hot, 1.89 V and 50 uA. The ring deck measures from a cold start under Gear with a 10 ps step, the lag deck after 6 ns in each band under the trapezoidal rule with its rails started near their running point. The ring deck's figures moved by 5 to 12 ps when its step was loosened to 50 ps, so a few ps of either figure are numerical, which the margins above keep clear of.

A whole blocks bench at ss_cold with these changes (`APULSE_JOBS=3 signoff sim signoff/apulse.toml blocks --corner ss_cold` on commit a447c9a) met lag_flag, supply_drift (895.4 ps) and band_ceiling (937.1 ps), trained all sixteen bits and gave a drift margin of 0.130 UI and a right margin of 0.312 UI on the model, against 0.14 and 0.355 UI in the last CI run. Only ladder_centring was missed, as in that CI run. The bench's own runs took 655 CPU s, of which the two lag runs took 48.8.

## Tap steps with the slowed ring

In the blocks bench at ss_cold of the CI run of commit 8d6d81d (ring_lag deck, extracted ring, band 3 kept at 1.71 V), the taps rise 635.6, 882.4, 1,104.9, 1,349.9 and 1,422.7 ps after ckp for taps 0 to 4, and tap 5 rises 93.6 ps after the next edge. The steps are 247, 223, 245, 73, 271, 216, 235 and 91 ps. The band runs free at 937 ps, so each reset catches the ring about 137 ps early, and the steps across the two resets (3 to 4 and 7 to 0) carry all of it, while the first step after each reset is the longest. The longest pair step, 271 ps, and a counted eye of about 690 ps at ss_cold need 961 ps of line, against the line's 1,019.6 ps there, so the slowed ring's residual lag took most of the span's margin. Every tap swings from -18 mV to 1.739 V on a supply of 1.71 V, with 196 ps rising and 115 ps falling edges (20 to 80 %).
