# Layout

## celbal_out_mirror

The output mirror is 128 nMOS units of one size (sg13_hv_nmos, W 6 um, L 2 um) in an 8 by 16 common-centroid array, with one ring of dummies around it, so 10 rows of 18 units are drawn. The unit is the kit's nmosHV PCell, drawn once through KLayout's Python and placed by layout/celbal_out_mirror.py with gdstk. You build it and sign it off from the project's root:

```
make build/gds/celbal_out_mirror.gds
signoff run signoff/celbal_out_mirror.toml
```

The script prints each group's unit count and centroid error as it runs, and writes build/gds/celbal_out_mirror.gds.

### Placement

The units sit at a pitch of 3.2 um across and 7.6 um up. The map below is the array as seen from above, with the top row first. Every letter is one unit, and the ring of dummies around it is not shown.

```
M M I M M M M I M M M M I M M M
M M M M I M M M M I M M M M I M
M I M M D M I M M U M I M M M M
I M M M M I M D I M M M I M M M
M M M I M M M M U M I M M M M I
M M M M I M U M M I M D M M I M
M I M M M M I M M M M I M M M M
M M M I M M M M I M M M M I M M
```

| Letter | Group | Units | Drain |
|---|---|---|---|
| I | input | 25 | DIN |
| M | main | 97 | DMAIN |
| D | leg_dn | 3 | DDN |
| U | leg_up | 3 | DUP |

The map is its own 180 degree rotation about the centre of the array, except for the four units around the centre. There one input unit faces a main unit and one leg_dn unit faces a leg_up unit, because every group has an odd count. The input units are spread so that every column holds one or two of them.

### Centroid errors

The centre of an array of even sides lies between units, so a group with an odd count cannot be centred exactly. Each group is off by its one unpaired unit, half a pitch each way, divided by its count, which is the least error that its count allows.

| Group | Units | Error in x | Error in y |
|---|---|---|---|
| input | 25 | +0.064 um (1/50 pitch) | +0.152 um (1/50 pitch) |
| main | 97 | -0.016 um (1/194 pitch) | -0.039 um (1/194 pitch) |
| leg_dn | 3 | -0.533 um (1/6 pitch) | +1.267 um (1/6 pitch) |
| leg_up | 3 | +0.533 um (1/6 pitch) | -1.267 um (1/6 pitch) |

### Wiring

Every row of units has its own horizontal Metal2 tracks, and every net has one vertical Metal3 spine on the right of the array. A track reaches every spine, but it has a Via2 to its own only.

| Track | Height above the unit's active | Width |
|---|---|---|
| VSS | 0.6 um | 0.5 um |
| DIN | 1.8 um | 0.5 um |
| DMAIN | 3.0 um | 0.5 um |
| DDN | 4.2 um | 0.5 um |
| DUP | 5.4 um | 0.5 um |
| G | 6.33 um, over the gate contacts | 0.4 um |

Each active unit has a Via1 from its source to VSS, from its drain to the track of its group, and from its gate head to G. The dummy rows carry the VSS track only. A dummy has its gate joined to its source strip in Metal1, and its source and drain both on VSS, so no terminal of a dummy floats.

A substrate tie strip runs below every row and above the top one, and two tie columns close the ring at the sides. Every source strip runs down into the tie below it in Metal1. One ThickGateOx shape covers the whole array, ties included, to avoid the spacing rules between the units' own oxide shapes.

### Ports

The ports are labelled on Metal3 (pin and text) at the top of their spines, in the top cell.

| Port | Spine, from the left |
|---|---|
| G | 1 |
| VSS | 2 |
| DIN | 3 |
| DMAIN | 4 |
| DDN | 5 |
| DUP | 6 |

### Results

These figures come from one `signoff run signoff/celbal_out_mirror.toml` on Magic's netlist, which ended SIGNOFF PASS. The run took 29 s of wall time and 50 s of CPU time (48.2 s user, 2.3 s system). The configuration now simulates the merged extraction (see "Extracted netlists in the channel"), which gives the same full-scale currents, and its planted fault, the main group's digits swapped in the schematic, is caught by LVS.

| Figure | Value |
|---|---|
| DRC errors, kit's KLayout deck | 0 |
| LVS | 5 devices and 6 ports match |
| Area | 5324.9 um² (69.11 by 77.05 um) |
| Wiring capacitance, extracted | 658.8 fF |
| MOS in the extracted netlist | 180 (128 units and 52 dummies) |
| MOS in the schematic | 5 instances, 180 units (m of 25, 97, 3, 3 and 52) |
| Full-scale current at code 31, tt | 248.31 uA |
| Full-scale current at code 31, slow_cold | 248.21 uA |
| Full-scale current at code 31, fast_hot | 248.47 uA |

Of the wiring capacitance, 382 fF is on G and 174 fF on DMAIN. The gate net is dominated by the gate capacitance of its 128 units, several picofarads, so the wiring hardly moves it. The configuration simulates the bias, the DAC array, the sink amplifier and the bridge on their schematics, so the full-scale row covers the drawn mirror alone.

## celbal_dac_array

The DAC array holds 31 pMOS unit current sources of 2 uA, each a sg13_hv_pmos of W 4u L 4u with a W 4u L 1u cascode in series, grouped into bits of 1, 2, 4, 8 and 16 units. The units sit in a 4 by 8 common-centroid array, in which the one place left over holds a dummy, and a ring of 28 dummies surrounds the array.

```
make build/gds/celbal_dac_array.gds
signoff extract signoff/celbal_dac_array.toml celbal_dac_array   # LVS match in seconds
make extracted                                                   # Magic's netlist and the merged one
signoff run signoff/celbal_dac_array.toml                        # DRC, LVS, PEX, DNL and the planted fault
```

The script prints each group's centroid error as it places the array.

### Ports

| Port | Layer | Use |
|---|---|---|
| VDD | Metal1 | Supply, sources, n-well and every dummy terminal |
| VBP | Metal3 | Gate of every unit source |
| VCP | Metal3 | Gate of every cascode |
| O0 to O4 | Metal3 | Cascode drains of bits 0 to 4 |

### Unit

The unit is drawn once from the kit's pmosHV PCell through KLayout's Python, one PCell at a time, and placed with gdstk. The source device and the cascode share one diffusion, so the source-to-cascode node is the contact column between the two gates. The long gate is contacted above the diffusion (VBP) and the cascode gate below it (VCP). The source column runs down in Metal1 to the supply rail, which lies on an n-tap strip under every row, so every row ties the well. The unit pitch is 6.6 um across and 6.2 um up.

A dummy is the same pair with one sheet of Metal1 over gates, source, inner node and drain, tied to the rail below. Every terminal of every dummy is therefore on VDD, and LVS drops the dummies as shorted devices. The schematic lists them as two instances with m=29.

### Placement

The map shows the bit of each unit, top row first, with `d` for a dummy. The ring of dummies around it is not shown.

| Row | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| 4 | 2 | 4 | 3 | 4 | 2 | 4 | 3 | 4 |
| 3 | 4 | 3 | 4 | d | 4 | 1 | 4 | 3 |
| 2 | 3 | 4 | 1 | 4 | 0 | 4 | 3 | 4 |
| 1 | 4 | 3 | 4 | 2 | 4 | 3 | 4 | 2 |

Bit 4 fills a checkerboard. Bits 3, 2 and 1 take pairs of places that are point-symmetric about the array centre. No row holds more than four bits, because each bit in a row needs two Metal2 tracks over the 4 um diffusion.

### Centroid errors

Because the array has even sides, its centre falls between four units, so the single unit of bit 0 cannot be centred. It takes one of the four places next to the centre, and the dummy takes the opposite one.

| Group | Units | Error in x | Error in y |
|---|---|---|---|
| Bit 4 | 16 | 0 | 0 |
| Bit 3 | 8 | 0 | 0 |
| Bit 2 | 4 | 0 | 0 |
| Bit 1 | 2 | 0 | 0 |
| Bit 0 | 1 | +3.30 um | -3.10 um |
| Dummy | 1 | -3.30 um | +3.10 um |

### Wiring

Every net runs on straight tracks. Each row carries one Metal2 track for VBP over the long-gate contacts, one for VCP over the cascode-gate contacts, and one source-node track and one drain track for each bit in the row. A unit reaches its tracks through Via1 on its own contact columns. Vertical Metal3 trunks outside the dummy ring join the rows, with the source nodes and VBP on the left and O0 to O4 and VCP on the right. The source-node trunks strap each bit's node across all of its units, which is the shared `sourceN` node of the schematic. Vertical Metal1 bars at both ends join the supply rails.

### Results

The configuration simulates the array on its merged extraction (see "Extracted netlists in the channel" below), which signoff matches against the layout before it simulates it. These figures come from `signoff run signoff/celbal_dac_array.toml` on eight cores, which ended SIGNOFF PASS in 104 s of wall time and 667 s of CPU time (657 s user, 10 s system).

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and Netgen | 12 devices and 8 ports match |
| Cell area (bounding box, 81.0 x 38.1 um) | 3087.7 um2 |
| Extracted wiring capacitance | 444.3 fF |
| MOS in Magic's netlist | 120 (62 in the units, 58 in the dummies) |
| MOS in the merged netlist | 10, one source and one cascode instance a bit |
| MOS in the schematic | 12 instances, 120 devices with m |
| DNL, worst of 20 seeds at tt, slow_cold and fast_hot | 0.049 LSB (slow_cold); 0.050 LSB in the CI run at commit 03053ee, where the sink path benches had their nodesets and 1 TOhm shunts |
| Planted fault dac_unit_on_wrong_bit | caught by LVS |

An earlier run on Magic's netlist, which holds every unit and every dummy as a device of its own and so draws the mismatch unit by unit, took 1986 s of CPU on two cores, about 33 s for each of the 60 DNL runs, and gave a worst DNL of 0.071 LSB at tt, 0.074 at slow_cold and 0.067 at fast_hot. The worst of 20 seeds differs between the two netlists because one draws the mismatch unit by unit and the other bit by bit.

The DNL row simulates the extracted array in benches/dnl.sp, and the bias, the output mirror, the sink amplifier and the bridge on their schematics, so the row covers the drawn array alone.

### Picture

doc/celbal_dac_array.png is made by `python3 doc/plot_layout.py build/gds/celbal_dac_array.gds doc/celbal_dac_array.png`, which takes any GDS file and draws its top cell.

## celbal_comparator

The window comparator is one preamplifier-latch comparator, drawn once and instantiated twice by the channel (HI and LO). layout/celbal_comparator.py makes every device from the kit's PCells (pmosHV, nmosHV, cmim, rhigh and via_stack) through KLayout's Python, one at a time, and places them with gdstk in rows that are mirror images about a vertical axis. Every net of the A side (DA, PA, YA, OUTB) lies left of the axis and its B twin at the mirrored place on the right.

```
make build/gds/celbal_comparator.gds
signoff extract -D merged= signoff/celbal_comparator.toml celbal_comparator   # LVS match in seconds
make extracted    # extraction and merge of every drawn cell
signoff run signoff/celbal_comparator.toml
```

Its configuration is signoff/celbal_comparator.toml, which CI runs, and the channel's configuration has a layout key for it, so the channel simulates its merged extraction as well.

The script prints the centroid error of the input pair and each row's height as it runs.

### Placement

The map lists the rows from the top, each from left to right. A is a finger of XMINP, B a finger of XMINN and d a dummy with every terminal on its row's tie net.

```
capacitors   XCDA           XCYA  |  XCYB           XCDB
latch loads  XMOBP XMRPA XMRYA XMPA | XMPB XMRYB XMRPB XMOP       (n-well on VDD)
latch        XMOBN XMNA XMLA   XMTAIL   XMLB XMNB XMON
loads        d  XMDA  XMXA  |  XMXB  XMDB  d
input pair   d  A  B  B  A  |  B  A  A  B  d                    (n-well on IBIAS)
resistor     XRSTB, STROBE at the left end, STB at the right
```

Each input device is four fingers of W 16u L 4u in one row. The pattern ABBA BAAB puts both centroids on the axis, and because it is its own mirror image with A and B exchanged, the DA and DB wiring is mirrored as well. Magic extracts the fingers one by one, and layout/merge_extracted.py joins them into one instance of m=4 for each device (see "Extracted netlists in the channel").

### Centroid errors

All devices of a row share one baseline, so no group has an error in y. The pair's two devices share one centroid. Every other matched pair is a mirror image about the axis, so its midpoint lies on the axis and the table gives the distance between its two devices.

| Group | Devices | Centroid error in x | Distance between the devices |
|---|---|---|---|
| Input pair | XMINP, XMINN, 4 fingers each | 0 and 0 | 0 (common centroid) |
| Diode loads | XMDA, XMDB | 0 | 28.44 um |
| Cross-coupled loads | XMXA, XMXB | 0 | 9.48 um |
| Latch input pair | XMLA, XMLB | 0 | 4.81 um |
| Regenerative nMOS | XMNA, XMNB | 0 | 10.17 um |
| Regenerative pMOS | XMPA, XMPB | 0 | 2.68 um |
| Y resets | XMRYA, XMRYB | 0 | 7.49 um |
| P resets | XMRPA, XMRPB | 0 | 11.75 um |
| Output inverters | XMOBN and XMON, XMOBP and XMOP | 0 | 14.98 um, 16.01 um |
| Preamplifier loads | XCDA, XCDB | 0 | 56.0 um |
| Latch node loads | XCYA, XCYB | 0 | 23.0 um |

### Wiring

Each row has its tie strip at the bottom, then its source and drain tracks, the devices, and the gate tracks above them. Sources and drains reach their Metal2 tracks down Metal1 stubs from the diffusion strips, and gates reach theirs up Metal1 stubs from a contact head above the channel, so no stub crosses the tie strip. The nets of the tie (VSS, VDD or IBIAS) run their stubs straight into the tie's Metal1. Vertical Metal3 spines join the rows, with DA, OUTB, PA and YA left of the axis, their twins right of it, STB on the axis and VSS at both outer edges. Two A and B nets that never meet across the axis share one track height, each on its own side.

| Row | Tracks below the devices | Tracks above the devices |
|---|---|---|
| Input pair | DA and DB over the 16 um fingers, at 6 and 10 um | INP, INN |
| Loads | DA and DB | DA, DB |
| Latch | TL, PA and PB, YA and YB, OUTB and OUT | DA and DB, STB, YA, YB |
| Latch loads | PA and PB, YA and YB, OUTB and OUT | STB, YA, YB |

The bottom plates of the four MIM capacitors lie on one Metal5 sheet, tied to the VSS spines by via stacks, and each top plate leaves its capacitor on TopMetal1 down to a via stack on its own spine. The strobe resistor lies along the bottom of the cell. Magic writes the body of the rhigh resistor as a net of its own, which holds 7.5 fF to VSS and signoff ties to ground through 1e15 Ohm, so that capacitance is left off the resistor's ends.

### Ports

| Port | Layer | Place |
|---|---|---|
| VDD | Metal1 | Tie strip of the latch loads, left end |
| IBIAS | Metal1 | Tie strip of the input pair, left end |
| VSS | Metal3 | Foot of the left VSS spine |
| INP, INN | Metal2 | Left and right ends of their gate tracks over the pair |
| STROBE | Metal2 | Left end of the strobe resistor |
| OUT, OUTB | Metal3 | Foot of their spines |

### Results

These figures come from one `signoff run signoff/celbal_comparator.toml -j 2` at commit 9562a34, when the configuration still sat in signoff/, which ended SIGNOFF PASS in 285 s of wall time and 566 s of CPU time (558 s user, 7 s system, from /usr/bin/time). The offset row simulates the merged extraction in benches/comparator.sp with the bias cell and the level shifters on their schematics. The schematic figures come from `signoff sim signoff/celbal_comparator.toml comparator --schematic -j 2` at the same commit (645 s of user CPU). `make comparator` at commit 2f25f90, with the configuration in layout/, ended SIGNOFF PASS with the same offsets. The row is the mean plus and minus three sample sigmas of 30 seeds, and the table gives both ends.

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and Netgen | match |
| Cell area (bounding box, 81.2 x 79.6 um) | 6463.5 um2 |
| Extracted wiring capacitance | 190.2 fF |
| MOS in Magic's netlist | 31 (8 pair fingers, 4 dummies) |
| MOS in the merged netlist | 21, as in the schematic |
| Planted fault pair_finger_on_wrong_drain | caught by LVS |

| Corner | Offset, extracted | Offset, schematic |
|---|---|---|
| tt | -2.54 to +2.14 mV | -2.59 to +2.39 mV |
| slow_cold | -2.00 to +2.55 mV | -2.51 to +2.34 mV |
| fast_hot | -2.68 to +2.09 mV | -2.68 to +2.46 mV |

The largest wiring capacitances are IBIAS to INP and to INN (28.1 and 27.8 fF, the gate tracks over the pair's well) and VSS to DA and to DB (19.7 and 19.4 fF). Each A net carries the same total wiring as its B twin within 1.4 fF (DA 35.2 and DB 35.1 fF, PA and PB 7.5 fF, OUTB and OUT 5.3 fF, INP 39.3 and INN 39.9 fF), and the largest difference is on the latch nodes (YA 19.7 and YB 18.4 fF), which carry 54 fF of MIM each besides. In both latch rows the YA gate track runs next to the STB gate track and the YB track one pitch further, so YA couples 1.8 fF to STB against 0.6 fF for YB. Putting the STB track between the YA and YB tracks would even this out. At tt and with no mismatch, the extracted and the schematic comparator trip at the same input (0.015 mV, the bisection's step) with the same preamplifier gain (25.7).

doc/celbal_comparator.png is made by `python3 doc/plot_layout.py build/gds/celbal_comparator.gds doc/celbal_comparator.png`.

## Extracted netlists in the channel

Magic's netlist holds every unit of a drawn cell as its own device, and the loop runs of the channel pay for each one. The channel is therefore simulated on a merged netlist of each drawn cell. You build these from the project's root:

```
make extracted
```

For each drawn cell with a configuration of its own, this runs `signoff extract` with the configuration's own `merged` path emptied, which writes Magic's build/extracted/CELL.spice, and then layout/merge_extracted.py, which writes build/extracted/CELL.merged.spice. signoff/celbal.toml names that file as the cell's extracted netlist, and the `check`, `signoff` and `loop` targets build it first.

The script joins MOS with the same four nets, model and parameters into one instance whose m is their unit count. Source and drain are interchangeable, so a finger that Magic writes with them exchanged joins the same instance, its junction values exchanged with them. Junction areas and perimeters are averaged per unit, so that the totals stay as extracted. A MOS with every terminal on one net is a shorted dummy and is dropped, while a dummy with any terminal on another net is kept. Capacitors and every other element pass through unchanged. The script stops with an error on a line that it cannot read and on an input without elements.

Note that the copies of an instance with m share one mismatch draw, which SG13G2 scales by 1/sqrt(m W L). A merged group therefore has the statistics of its units together, but its units no longer mismatch one another.

Before it simulates a merged netlist, signoff matches it against the schematic and requires at least half of Magic's wiring capacitance. The merged mirror matches and keeps all 658.8 fF. It gives the same full-scale current at tt as the schematic (248.31 uA), and the sink loop's phase margin at code 1 falls from 73.4 to 70.7 deg at tt with the wiring on G.

The table compares one loop run of 0.75 ms (two periods at tt, 1% cathodic excess, 1 kOhm), which is made by cutting the stop time of benches/loop.sp. The CPU times are user time of the whole `signoff sim`, on a machine where other runs kept about eight cores busy, and each pair of schematic and merged runs was made back to back. The merged run includes about 3 s of extraction and matching.

| Mirror netlist | MOS in the mirror | MOS in the channel | User CPU time |
|---|---|---|---|
| Schematic | 5 | 445 | 104.2 s, 111.2 s |
| Magic's, unit by unit | 180 | 620 | 163.3 s |
| Merged | 4 | 444 | 105.8 s, 113.7 s |

The residual, the phase charges and the off-switch charge of both periods are the same in all three runs to the printed digits.
