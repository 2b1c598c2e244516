# serial_dac layout

C1 and C2 are 29 and 30 cap_cmim units of 6.92 um (77.1 fF) in a 15 x 4 array, with one ring of dummies around it. Each row carries one net, dac in the outer two rows and c1 in the inner two, so that all units of a row share one TopMetal1 bar and the c1 and dac top plates never cross. A TopMetal1 shield on vss runs between every pair of rows and is tied to the Metal5 bottom-plate sheet through TopVia1 between the units. C1 has 30 places, and the one in the middle of its lower row is a dummy, which moves the C1 centroid by 0.2 um in y.

c1 comes down on TopMetal2 over the left ring column and dac over the right one, each set 1.4 um outward from the column's centre. Both collectors start at the top dac row and have the same length, and both turn along the bottom of the array to the switch block, which sits centred below it. The c1 collector is the edge for the trim array, which is placed to the left of the array. The c1 and dac labels stay at the ring column centres (x = 0 and 131.52 um, y = 29.5 um), inside their collectors.

| Extracted wiring (typ) | Value |
|---|---|
| c1 to vss | 85.2 fF |
| dac to vss | 86.0 fF |
| c1 to dac | 0.90 fF |
| area | 14,284 um2 |

The switch block holds the NMOS in one row and the PMOS in a row above it, each device from the kit's generator. Every contact drops on Metal2 to a Metal3 track, and a net that has tracks in more than one region is joined on Metal4. The share switch is the exception, as described below.

## Coupling between c1 and dac

During a conversion dac floats while C1 is precharged, so any capacitance between c1 and dac adds Cc/C2 to the weight that C2 carries into every step. The swap test cannot see it, because there both capacitors are driven before each share. The first layout had 2.6 fF, about 0.11% of the weight, which is most of the 0.15% ratio budget.

We located it by extracting scratch copies of the script with parts removed, and by leaving the share switch's source and drain unconnected so that its own coupling shows between two named nodes:

| Source of c1 to dac coupling | First layout | Now |
|---|---|---|
| Share switch drops, Metal2 0.31 um apart down to the tracks (6 um NMOS, 2 um PMOS), and the track ends | 1.28 fF | 0.14 fF |
| Source to drain Metal1 inside the share switch | 0.84 fF | 0.42 fF |
| TopMetal2 collectors beside the other net's bars in rows 1 to 4 | 0.30 fF | 0.19 fF |
| Rest of the switch block | 0.15 fF | 0.15 fF |
| Total | 2.57 fF | 0.90 fF |

The array itself adds nothing, because the vss shields separate the rows, and the bottom turns are too far apart to count.

The share switch's source and drain now take no drops of their own. Each is tied on a Metal2 bar at the track end of its strip to the nearest contact of its own dummy, c1 to the left and dac to the right, so the two nets part within 0.25 um of the device. The share NMOS and PMOS are drawn with contacts on the middle half of their width (diffcov 50), which halves the Metal1 coupling. The silicided diffusion carries the current to the contacts, and we estimate the added on resistance at tens of ohms, well under 1% of the 4.7 kOhm at the slow corner (5.2 kOhm allowed). The extraction is capacitance only, so no bench sees this. Moving the collectors outward took the remaining 0.12 fF. The c1 and dac wiring to vss moved together and still differ by 0.8 fF.

The bench serial_dac_ratio prints conversion_weight_error_pct. After the swap test it precharges C1 to vref with C2 still floating at V2 and shares once more. The part of V3 that C2 carries, V3 - V1, is divided by V2 and by the weight C2/(C1+C2) that the swap test gives:

| conversion_weight_error_pct at typ_1p20V_27C | Value |
|---|---|
| Schematic | 0.027% |
| First layout | 0.085% |
| First layout without its c1 to dac capacitor | -0.025% |
| Now | 0.015% |
| Now without its c1 to dac capacitor | -0.023% |

The c1 to dac coupling thus went from 0.110% to 0.038% of the weight. The rest of the figure (about -0.025%) comes from other extracted coupling, mostly the precharge switches' controls onto c1 and dac (about 1 fF from c1_ref_n and from c2_ref_n), whose injection the swap test reads as ratio. The remaining 0.42 fF in the share switch is its own and cannot be drawn away without a smaller device.

## Failures met while drawing

- The MIM units came out 0.6 um off their bars. The generator places a unit by its Metal5 box, not by the MIM, so the units are now placed at their centre less the Metal5 margin.
- The first DRC runs showed Metal1 area, Metal1 and Via1 spacing and Metal2 spacing errors inside narrow devices (0.15 and 0.25 um). The generator's own Via1 and Metal2 on the source and drain come too close to the gate pad there. The devices are now generated without contact vias, and the script puts each Via1 back from the gate with its own Metal1 and Metal2.
- Via1 and Via2 then failed the endcap enclosure rules, because the drops ended at the via. Each drop now runs 0.15 um past its via.
- A PMOS source on vss was taken down to the substrate tap through the NMOS row. Only NMOS vss contacts go to the substrate tap now.
- Coordinates that were not on the 5 nm grid gave Metal2 notches. Every rectangle and move is rounded to the grid.
- Labels placed on a via were moved by Magic onto the via layer. Each label now sits on its track past the last via.
- The share switch's Metal2 bars first stopped 0.015 um short of the dummies' drops, which left the switch unconnected in the extraction, and a 0.2 um link then gave Metal2 notches against the 0.26 um via pads. The link is now as wide as the pad.
