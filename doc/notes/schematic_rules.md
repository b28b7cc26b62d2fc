# Schematic rules

## Junctions

In this kit's BSIM-CMG cards a transistor without junction areas and perimeters has no junction capacitance at all. A 100-fin nmos_rvt drain at 0.35 V gave 1.13 fF with none given and 2.53 fF with the rule below (ac probe at 1 GHz, tt), so every drain of the first schematics lacked more than half of its capacitance.

Every transistor in `circuits/` and `benches/` carries one rule, from the fin pitch (27 nm) and the gate pitch (54 nm). Each source and drain is one fin pitch wide a fin and half a gate pitch long, and its perimeter is the outer edge plus both ends:

| Parameter | Rule |
|---|---|
| asej, adej | nfin × 27 nm × 27 nm = nfin × 7.29e-16 m² |
| psej, pdej | nfin × 27 nm + 54 nm |

`tests/test_junctions.py` reads every transistor line and fails on one without the four values, with a value off the rule, or with a garbled parameter.

## Wires

Each local net carries 0.15 fF. A net that spans cells carries an estimate from its length on a floorplan sketch at 0.2 fF/µm. The sketch puts the five ring stages in a row with their tap and phase buffers beside them, the ring control cell at one end of the row, the bias, pumps and filter beside the control cell, and the divider and PFD beside the sampler. `krasp/spice.py` holds the table as `.param` lines, and the doubled-wire benches double these with the local wires.

| Net | Length (µm) | Wire (fF) |
|---|---|---|
| p0..p9, each with its tap and phase buffer | 15 | 3 |
| the ring's shared control nodes | 30 | 6 |
| vctrl | 40 | 8 |
| nbias | 60 | 12 |
| ref | 40 | 8 |
| div | 30 | 6 |
