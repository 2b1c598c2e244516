# Comparator layout

The comparator is drawn by layout/comparator.tcl from the kit generators. Devices sit in rows, and
every terminal reaches a Metal3 track in the channel below (drains and sources) or above (gates)
its row through a vertical Metal2 stub. Tracks of one net in different channels meet on its Metal4
spine at the left edge. The preamplifier pair and the current sources are single fingers in ABBA
order with a dummy at each end, the current sources in two rows with the order swapped in the
second. The preamplifier, followers and current sources are inside one substrate ring, and the
latch rows have their own tie strips.

The StrongARM latch, its output inverters and the set-reset latch are mirrored about one vertical
axis, with the a side on the left and the b side on the right. The latch nets (strong_tail,
node_a and node_b, lat_a and lat_b, set and reset, q_n and q) have short Metal4 spines near the
axis, 1.2 um apart, placed in mirrored pairs and drawn to the same length. Every channel of these
rows holds the same slots in both halves. The lat_a and lat_b gate tracks lie on either side of a
vss track, in the opposite order in the NMOS and PMOS rows, and end at their last stub. The latch
input pair is eight two-finger devices in ABBA order, with node_a or node_b on the shared middle
diffusion, so neighbouring devices and the dummies face strong_tail only.

The followers sit in four n-well islands, hold, dac, dac and hold from the left. Each island holds
one follower finger and one dummy, so both followers have the same well area and edge and share a
centroid. The pole capacitors sit right above the load heads, next to the top channel, so
pre_hold and pre_dac have no track across the block to reach them.

The spines of hold and dac, fol_hold and fol_dac, and pre_hold and pre_dac are separated by vss
shields on Metal4, tied to every vss track they cross. In each channel the two nets of a pair have
a vss or vdd track between them, and bias tracks are kept one empty slot away from the follower
and preamplifier tracks.

The block is 16,902 um2 and passes DRC, LVS and pex.

## Wiring

| Figure (extracted, typ_1p20V_27C) | First cut | Now |
|---|---|---|
| Coupling pre_hold to pre_dac | 49.5 fF | 1.8 fF |
| Coupling fol_hold to fol_dac | 32.5 fF | 2.4 fF |
| Coupling hold to dac | 4.0 fF | 0.07 fF |
| Preamplifier pole, xcph and xcpd at 13.3 um | 7.08 MHz | 7.96 MHz |
| Preamplifier pole, xcph and xcpd at 10.2 um | | 9.60 MHz |

Shielding took the pair coupling out but added capacitance to vss, so the wiring still loads each
preamplifier output by about 110 fF. xcph and xcpd are made smaller by that amount in the
schematic and the layout together. The extracted pole is back near 9.7 MHz, and the schematic
alone now has its pole at 12.2 MHz and more noise than the extracted block.

The extraction has no n-well to substrate capacitance, so every comparator bench adds it on
fol_hold and fol_dac. Each follower has two wells of 5.27 by 12.31 um (129.7 um2 and 70.3 um of
edge in all), 42 fF at zero bias with the kit's 0.07 fF/um2 and 0.47 fF/um. At the follower's
reverse bias of about 0.8 V this is taken as 32 fF on each.

## Hold to dac coupling

After the shields the extraction still had 1.83 fF from dac to hold (1.92 fF in the core). Hold
floats on Cs during a conversion, so it followed about 0.2% of every dac step, up to 0.5 LSB of
code shift. The cause was the follower gate channel. No gate lands on its vss track, so that track
was never drawn, and the hold and dac gate tracks ran side by side 0.9 um apart from their spines
to the follower wells, about 36 um.

The vss track is now drawn from the shield between the hold and dac spines to the end of the row.
It stops short of the vss spine, because the core brings hold in on Metal3 just below the hold
track. The channel order is now fol_dac, dac, vss, hold, fol_hold from the bottom, so the dac
stubs and the dac spine no longer cross the hold track, and hold faces only vss and fol_hold. The
hold port label moved up 1.2 um with its track.

| Extracted coupling to hold | Before | After |
|---|---|---|
| dac | 1.825 fF | 0.069 fF |
| fol_dac | 0.115 fF | 0.100 fF |
| vss | 2.0 fF | 8.4 fF |
| dac, in the extracted core | 1.918 fF | 0.161 fF |

dac to fol_hold fell from 0.175 to 0.065 fF. The 8.4 fF to vss is linear and adds to Cs. The rest
of the core figure is the core's own wiring, where the dac run on TopMetal2 and the dac padding
MIM lie over the hold channel on Metal4. comparator_cap reads a dac_cap_change_ff of 0.49, 0.59
and 0.67 fF at slow, typ and fast, comparator_decision 3.50, 2.02 and 1.50 ns with no wrong
decision, and comparator_noise and the bias start-up did not move.

## Failures met on the way

- Gate contacts of short fingers (nf 2, l 0.13 um) are drawn 0.08 um apart in Metal1 (M1.b). They
  are now joined by one Metal1 bar.
- The kit's gate Metal2 pad sits too close to the drain and source Metal2 of narrow devices
  (M2.b). Gates are drawn without their via (viagate 0), and a Metal1 stub carries each gate
  0.35 um up to its own via.
- A 0.2 um Metal1 stub gave 0.005 um of enclosure around Via1 (V1.c). Stubs are 0.26 um wide.
- The 0.3 um PMOS left Metal1 islands under the minimum area (M1.d). Devices narrower than 0.5 um
  get a short Metal1 extension below each contact.
- A Metal2 stub that started exactly at a Via1 lacked its end cap (M2.c1). The tie hooks add a
  pad around the via.
- Magic writes rppd without EXTBlock, so LVS saw no resistor. Neither the cifout rule nor a
  MASKHINTS_EXTBLOCK property produced the layer. The script now writes a one-rectangle GDS cell on
  111/0, reads it with `gds readonly true` and places it, so the layer is copied into the output.

## Latch balance

The first drawn latch routed every latch net to a spine at the left edge, so the tracks of the a
and b sides had different neighbours and lengths. We measured the offset with a scratch deck that
ramps hold - dac from -span to +span and back over 200 clocked decisions, with the inputs driven
through 100 Ohm, and took the mean of the two points where set flips. The schematic flips within
10 uV of zero. The extracted first cut did not flip at all within +-27 mV at typ, so every
decision went to the same side.

Evening out the coupling capacitances of the extracted netlist showed the cause. With every
mirrored pair evened, the offset fell to 20 uV. Evening the couplings of lat_a and lat_b alone
gave -0.48 mV, and evening node_a and node_b alone left it beyond 5 mV. The worst single terms
were lat_b to set (6.2 fF against 0.15 fF for lat_a to reset), node_a to strong_tail (22.8 fF
against 8.0 fF) and node_b to lat_a (5.8 fF against 1.6 fF).

The mirrored latch brought the pairs within about 0.2 fF. The offset turned out to be very
sensitive to what is left, about 2 mV per fF on lat_a or lat_b, because the kickback of the
latch pulls pre_hold and pre_dac down by about 0.5 V at the decision and the preamplifier gain
does little at that instant. Giving the lat spines one length moved the offset from -190 uV to
+310 uV at typ. The node pair in the input row cannot be mirrored exactly, because one of its two
tracks lies nearer the tie strip (about 0.17 fF more to vss), so the track nearer the tie is given
to node_b, which offsets the remaining preamplifier imbalance.

| Extracted, typ_1p20V_27C | First cut | Mirrored |
|---|---|---|
| node_a, node_b | 50.7 fF, 41.9 fF | 35.2 fF, 35.3 fF |
| lat_a, lat_b | 30.2 fF, 32.8 fF | 31.7 fF, 31.7 fF |
| set, reset | 29.8 fF, 26.9 fF | 17.5 fF, 17.5 fF |
| Offset at typ_1p20V_27C | beyond 27 mV | -70 uV |
| Offset at slow_1p08V_m40C | | -40 uV |

The offset figures have a resolution of 20 uV. The ports keep their labels and positions.

## Resistors

The loads are two strips of 37.36 um each and the bias resistor 24 strips of 36.24 um. Every extra
pair of heads adds about 140 Ohm, so the strips are shortened to keep each resistor at its
schematic value. LVS merges the series strips and compares 74.72 um with 75 um and 869.76 um with
876 um, within its 1%.
- comparator_noise switched the load noise off with alter lines on xrlh and xrld, which do not exist
  in the extracted netlist, where devices are numbered. The load part is now found by its nodes.
  A test current into pre_hold and then pre_dac gives each load's resistance (the real part of the
  node impedance at 1 kHz) and its transfer to the output, and the load part is 4kT/R times the
  squared transfer, integrated over the noise band. On the schematic at typ (13.3 um capacitors) it
  gave 29.7 uV, where the former switch-off method gave 28.8 uV without the well capacitors. The
  two were not compared on one deck.
- A vector made in the operating-point plot could not be read from the later ac plots by its plot
  name. The thermal factor is now passed on as a variable.

## Open points

- The preamplifier outputs still differ in their wiring (pre_dac has 4.3 fF to nbias and 3.4 fF
  to vdd that pre_hold lacks), which is worth about 90 uV of offset at typ.
- The shields add about 21 fF of constant capacitance on dac (42.8 fF in all at typ from
  comparator_cap, 40.2 fF before the vss track between the follower gate tracks).
- node_a and node_b still couple by 7.6 fF, mostly through their adjacent full-width tracks in the
  input pair row, and lat_a keeps 4.4 fF to node_a. A scratch run at slow with the lat to node
  coupling cut to 30% gained about 0.2 ns. The input row was left as it is, because its track
  order holds the preamplifier balance.
- A decision for dac above hold passes both NOR gates of the set-reset latch and reaches out about
  0.5 ns later than the other sign at slow. Twice the width in the set-reset latch gained 0.3 ns
  in a scratch run and was not drawn.
- The systematic offset was measured on one extraction and one common mode (vref/2). Mismatch was
  not simulated, so the 0.8 mV sigma budget was not checked here.
- The well capacitance is an estimate in the benches, not extracted.
- The load noise part assumes thermal noise only, which holds for the kit's rppd.

## Decision time at the slow corner

After the latch was mirrored, comparator_decision on the extraction made no wrong decision, but its
late time was 6.67 ns at slow_1p08V_m40C against the 5 ns of comparator_decision_time (2.77 ns at
typ, 1.93 ns at fast, 1.70 ns at slow on the schematic). Of lat_a's 31.7 fF the largest terms were
node_a 6.5 fF, lat_b 6.2 fF, vss 5.2 fF, strong_tail 5.0 fF and vdd 4.6 fF. The coupling between
lat_a and lat_b counts twice, because the two nets move apart during regeneration. The lat_a and
lat_b gate tracks ran the full width of both gate channels, although their stubs reach only about
half of it, and they lay next to each other.

We timed single decisions at slow with a scratch deck on copies of the extracted netlist. It drives
+-0.3 mV through 100 Ohm, alternates the sign every cycle so that out flips in every decision, and
integrates the late time from the falling clock edge as the bench does. The extraction read
6.48 ns, against 6.67 ns from the bench. The changes below were tried on the netlist first.

| Scratch change on the mirrored extraction | Late time at slow |
|---|---|
| None | 6.48 ns |
| lat_a to lat_b coupling moved to vss | 5.29 ns |
| xmna and xmnb twice as wide | 5.37 ns |
| xmpa and xmpb twice as wide | 5.62 ns |
| xmlt twice as wide | 6.45 ns |
| set-reset latch twice as wide | 6.12 ns |
| lat_a to lat_b coupling moved to vss, xmna and xmnb twice as wide | 4.53 ns |
| The same, with lat_a and lat_b to node_a, node_b and strong_tail cut to 30% | 3.86 ns |

The latch is now drawn as follows.

- The lat_a and lat_b gate tracks lie on either side of a vss track, with lat_a below in the NMOS
  row and lat_b below in the PMOS row. They end at their last stub, with the same extents in both
  rows and mirrored between the two nets. Above them q_n and q follow in the swapped order, so
  lat_b meets q_n in one row and lat_a meets q in the other.
- The latch spines are 1.2 um apart, with an empty slot between neighbours.
- xmna and xmnb are two fingers of 2 um, which keeps the NMOS row height.
- xmpa and xmpb are two fingers of 1 um. The gain is about 0.3 ns, and lat_a and lat_b then have
  three gate stubs in each row, so they cross the vss track between them equally often.
- xmlt, the reset devices and the set-reset latch keep their sizes.

| Figure | Mirrored latch | Trimmed latch |
|---|---|---|
| lat_a, lat_b (extracted wiring) | 31.7 fF, 31.7 fF | 22.35 fF, 22.35 fF |
| lat_a to lat_b | 6.15 fF | 1.51 fF |
| node_a, node_b | 35.2 fF, 35.3 fF | 30.05 fF, 30.21 fF |
| set, reset | 17.5 fF, 17.5 fF | 9.87 fF, 9.88 fF |
| Late time at slow, scratch deck | 6.48 ns | 3.65 ns |
| decision_late_ns at slow_1p08V_m40C | 6.67 ns | 3.74 ns |
| decision_late_ns at typ_1p20V_27C | 2.77 ns | 2.05 ns |
| decision_late_ns at fast_1p32V_85C | 1.93 ns | 1.52 ns |
| decision_failures at each corner | 0 | 0 |
| input_noise_uv at slow, typ, fast | | 108.2, 126.1, 141.8 uV |
| dac_cap_change_ff at slow, typ, fast | | 0.50, 0.53, 0.66 fF |
| Offset at typ_1p20V_27C | -70 uV | -40 uV |
| Offset at slow_1p08V_m40C | -40 uV | 0 uV |
| Offset at fast_1p32V_85C | | -90 uV |

The decision, noise and capacitance figures come from `signoff sim signoff/comparator.toml BENCH
--corner slow_1p08V_m40C,typ_1p20V_27C,fast_1p32V_85C --samples 0 -j 2` with BENCH set to
comparator_decision, comparator_noise and comparator_cap. The wiring capacitances are summed from
the netlist that this run extracted. The offsets come from the ramp deck of the latch balance
section on the same netlist, with a resolution of 20 uV and a hysteresis of 40 uV at typ and slow
and 20 uV at fast. On the schematic, comparator_decision now reads 1.76 ns at slow_1p08V_m40C
(the same command with `--schematic` and one corner). The block keeps its area of 16,028 um2 and
its port positions, passes `signoff run signoff/comparator.toml --only drc,lvs,pex -j 2`, and
bench/kit_rules.py finds no latch-up or wide-spacing miss in it.

These figures are from the former bias. The bias reference was then made stronger (see the note
on bias start-up): xmpbias became four fingers of 8 um at the right end of the second current
source row and xmnp 2.2 um wide. The block grew to 16,902 um2 and still passes DRC, LVS and pex.
With that bias and the decision bench's floating hold, comparator_decision reads 3.50 ns at
slow_1p08V_m40C, 2.02 ns at typ_1p20V_27C and 1.50 ns at fast_1p32V_85C with no wrong decision,
and comparator_noise 107.8, 128.2 and 145.5 uV (`signoff sim signoff/comparator.toml BENCH
--corner C`). The offset was not measured again after that change.
