# Drawn cells

Each drawn cell has one gdstk script here, which writes its GDS under build/gds. `make layout` runs them all. You need the klayout and gdstk Python packages of requirements.txt and the IHP SG13G2 PDK in `$PDK_ROOT`. The GDS files are never committed.

## celbal_dac_array

The DAC array holds 31 pMOS unit current sources of 2 uA, each a sg13_hv_pmos of W 4u L 4u with a W 4u L 1u cascode in series, grouped into bits of 1, 2, 4, 8 and 16 units. The units sit in a 4 by 8 common-centroid array, in which the one place left over holds a dummy, and a ring of 28 dummies surrounds the array.

```
python3 layout/celbal_dac_array.py build/gds/celbal_dac_array.gds
signoff extract signoff/celbal_dac_array.toml celbal_dac_array   # LVS match in seconds
signoff run -j 2 signoff/celbal_dac_array.toml                   # DRC, LVS, PEX, DNL and the planted fault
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

These figures come from `signoff run -j 2 signoff/celbal_dac_array.toml`, which ended SIGNOFF PASS.

| Item | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS, Magic and Netgen | 12 devices and 8 ports match |
| Cell area (bounding box, 81.0 x 38.1 um) | 3087.7 um2 |
| Extracted wiring capacitance | 444.3 fF |
| MOS in the extracted netlist | 120 (62 in the units, 58 in the dummies) |
| MOS in the schematic | 12 instances, 120 devices with m |
| DNL, worst of 20 seeds, tt | 0.071 LSB |
| DNL, worst of 20 seeds, slow_cold | 0.074 LSB |
| DNL, worst of 20 seeds, fast_hot | 0.067 LSB |
| Planted fault dac_unit_on_wrong_bit | caught by LVS |

The whole run took 1197 s of wall time on two cores and 2359 s of CPU time, almost all of it in the 60 DNL runs. One DNL run at tt takes about 41 s of CPU on the extracted array against 17 s on the schematic, because every unit and every dummy of the extracted netlist is a device of its own.

The DNL row simulates the extracted array in benches/dnl.sp, and the bias, the output mirror, the sink amplifier and the bridge from their schematics, since they are not drawn yet. The extracted netlist keeps the dummies, so a bench that instantiates the array simulates 58 more MOS than the units alone need.

### Picture

doc/celbal_dac_array.png is made by `python3 doc/plot_layout.py build/gds/celbal_dac_array.gds doc/celbal_dac_array.png`, which takes any GDS file and draws its top cell.
