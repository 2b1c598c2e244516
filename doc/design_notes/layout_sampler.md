# Sampler layout

The sampler is one row of single-finger devices from the kit's generators, with Cs to its left and
the boost capacitor to its right (layout/sampler.tcl). The devices carry no vias of their own.
Drain and source leave downwards on Metal1 and the gate upwards, each through a via to a Metal2 stub
that ends on a Metal3 track of its net below or above the row. Nets that have tracks on both sides
are joined on Metal4 past the end of the row. The NMOS share two substrate tap columns. The four
PMOS with their bulk on boot_top share one n-well with its own tap, apart from the well of the two
PMOS on vdd.

## Failures met and mended

- **Generator devices with their own vias.** With the default via settings and a guard ring, the
  kit's generator gave Metal2 and Via1 spacing errors at the minimum widths (0.15 and 0.3 um), and
  with `botc 0` in a ring the gate came too close to the tap. The devices are now drawn without
  vias or rings, with the gate contact on top only, and the taps are separate columns.
- **Boost lost to wiring.** The first extraction put about 31 fF of wiring on gate and boot_top
  against the 8 fF that the schematic estimated. The boost fell so far that at slow_1p08V_m40C
  hold ended 7.8 LSB short of a step to 243.75 LSB after ten sampling cycles (sampler_tracking).
  The boost capacitor went from 6 um to 12 um a side (55 fF to 225 fF), which restores about the
  old ratio of boost to load. The highest switch gate voltage in hold_droop at fast_1p32V_85C then
  read 1.513 V (against 1.517 V before), below the kit's 1.6 V rating.
- **Pedestal from a neighbouring track.** hold ran 41 um along the row next to the sample_b track,
  with 4.0 fF between them, and sample_b rises as the switch opens. The held value sat 3.2 to 3.4
  LSB above the input at fast_1p32V_85C (pedestal_up_lsb and pedestal_down_lsb of
  sampler_tracking, against -0.21 and -0.18 LSB on the schematic). The switch now sits next to Cs,
  the hold track is a few microns long with only vss beside it, and the coupling from hold to
  sample_b is gone from the extraction (hold to vin 0.45 fF). The pedestal reads -0.07 and +0.06 LSB.

## Not in the extraction

The kit's Magic rules give no capacitance from an n-well to the substrate. The schematic used to
carry an estimate of 4 fF for the well on boot_top. LVS refuses such an element, and against the
225 fF boost capacitor it moves the boost by under 2%, so it is left out.
