# Trim array layout

The array is four rows of 1.15 x 1.14 um cap_cmim units at a pitch of 2.95 x 2.94 um, inside a ring of vss dummies of the same size. Every group is one block of columns (group 5 has eight, group 4 four, group 3 two, groups 2, 1 and 0 one each), with a 0.2 um vss metal5 shield in the 1 um gap between blocks. Empty places in the short columns of groups 0 and 1 hold metal5 fillers tied to c1. The top plates are one TopMetal1 sheet, which is c1, and c1 leaves it on a 3 um TopMetal2 strip at the middle of the top edge, the edge that faces C1. Each group has one drop on metal4 from its lengthened plate to its switch slice below the array. The block is 60.05 x 31.62 um.

| Inner net | Labelled on | Extracted to vss (fF) | Extracted to c1 (fF) | Lengthened plate l (um) |
|---|---|---|---|---|
| bottom0 | metal3, turn of the drop | 2.02 | 1.57 | 2.10 |
| bottom1 | metal3, turn of the drop | 3.07 | 1.67 | 2.61 |
| bottom2 | metal3, turn of the drop | 5.27 | 1.60 | 3.82 |
| bottom3 | metal3, turn of the drop | 6.02 | 2.78 | 3.49 |
| bottom4 | metal3, turn of the drop | 7.32 | 4.88 | 2.90 |
| bottom5 | metal3, turn of the drop | 10.22 | 9.43 | 1.57 |

Each bottom node also carries three switch drains (0.102 um2 each in the extraction), about 0.33 fF to its trim input and 0.15 fF to vdd.

## Failures met while drawing

- The kit's Magic generator refused a 1.14 um MIM (its default minimum is 2 um), and with `wmin 1.14 lmin 1.14` it drew a plate with no Vmim at all, because its contact is 0.2 um inside the MIM and the Vmim rule needs 0.36 um more. We pass `cap_surround 0`, so the contact is the whole plate and one Vmim fits.
- A 1.14 um square MIM is 1.2996 um2, under the 1.3 um2 of MIM.f. The unit is 1.15 x 1.14 um (2.15 fF, 0.9% above the old unit).
- The generator's 1.64 um TopMetal1 pad on every unit left 1.3 um to the dummy pads (TM1.b asks 1.64 um). We pass `top_width 0`, the c1 sheet stops on the outer MIM edges, and the ring's TopMetal1 starts 1.65 um further out.
- The generator's MOS devices with vias on their terminals break M1.b, M2.b and V1.b inside the cell. They are drawn with `viasrc 0 viadrn 0 viagate 0` and wired by the script.
- The PMOS were extracted as pnpMPA. An ntap in Magic grows nBuLay over the whole well, and a well under 2.28 um tall is then read back as a PNP. The well tie is drawn as nsd and nsc.
- The PMOS bounding box is set by the poly, not the well, so the first placement was 0.06 um high and broke M1.b. The offsets in `mos` are the poly's.
- The first array interleaved the groups column by column and brought every group out on its own metal3 track across the whole block. The extraction gave 6 to 15 fF between neighbouring bottom nodes, which would have moved every step with the other bits. The groups are now blocks with shields, each drop turns once, no turn passes another drop, and the largest coupling left is 0.10 fF (bottom0 to bottom2).
- Via1 cuts need 0.01 um of Metal1 around them (V1.c), and an end cap of 0.05 um. The `via` procedure draws 0.21 um of Metal1 across and 0.3 um along.

## Steps

The lengthened plates were set from two AC runs on the extracted netlist at typ_1p20V_27C, moving each plate by the weight error of its bit divided by 1.805 fF/um. The steps then hold to 0.1 step at typical.

| Corner | Span (% of C1) | Largest weight error (steps) | Step 31 to 32 (units) | Smallest and largest step (fF) |
|---|---|---|---|---|
| typ_1p20V_27C | 5.93 | 0.10 | 1.19 | 1.86, 2.53 |
| slow_1p08V_m40C | 5.97 | 0.24 | 0.51 | 1.19, 2.58 |
| fast_1p32V_85C | 5.87 | 0.52 | 2.04 | 1.50, 3.82 |

The compensation holds only at typical. The MIM moves by 10% with the cap corner while the extracted wiring and the junctions do not, and the share of wiring in a small group is much larger than in group 5. At fast_1p32V_85C the mid-code step is two units, which doubles the quantisation of the trim there.
