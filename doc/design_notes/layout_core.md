# Drawn analog core

The analog core, grisar_analog, holds the four drawn blocks and the wires between them
(layout/grisar_analog.tcl). grisar_core around it stays a schematic: the 16 kit standard cells that
drive the control pins (clock buffer, the precharge and latch gates, the share and copy flip-flops,
the share delay cell and the drive buffers) and their estimated wire loads. We split the level
rather than place the kit cells by hand, because the kit cells are simulated as transistors from the
kit's own netlists either way, and every wire that carries the converted value (hold, dac, c1 and
vin) is inside the drawn core.

## Floorplan

- serial_dac sits at the origin, with its C1 and C2 rows in the middle.
- trim_array sits against the left edge of the DAC array, where the c1 collector comes down, and
  joins it on a 3 um TopMetal2 strip.
- The comparator sits to the right. dac leaves the right-hand collector on TopMetal2 and drops on a
  via stack to the comparator's dac spine.
- The sampler sits below the DAC's switch block. Hold leaves the switch block on Metal3, drops on
  Metal4 to the via stack on the top plate of Cs, and runs below the DAC and up a channel beside the
  comparator, where it enters on Metal3. It crosses the dac strip once, at right angles and four
  layers apart.
- vin joins the DAC's tie and the sampler's switch on a Metal4 run 4 um from hold.

Each block is read from its own GDS, which its script writes. The kit's generator cells carry a
hash of their parameters in their names, so two blocks that share a cell name share its geometry.

## Ports and supplies

Every port of grisar_analog is labelled in the top cell on a small piece of its block's pin metal,
and hold, dac and c1 are ports too, so that the benches can probe them on grisar_core. The vdd and
vss pins of the four blocks are not wired to each other in the core. The configuration lists them as
joined by the level above, and grisar_core joins them. The extraction is capacitance only, so a
supply wire would add only its capacitance to an ideal source.

## Checks

signoff/grisar_analog.toml runs DRC, LVS and extraction on the core and holds the core to one row of
its own, core_ratio_mid: the swap ratio at trim code 32, with the trim array, the comparator and the
sampler on their nodes, within the plan's 0.8% of node asymmetry after padding. The padding is a
4 by 4 um MIM on dac in the gap between the DAC and the comparator, its top plate taken up to the
dac run on TopMetal2 and its bottom plate labelled as one more vss piece (see the note on bias
start-up for how it was sized). In
signoff/grisar.toml the core is listed beside its four blocks, so that adc_cal and the command
benches on grisar_core simulate the core's own flat extraction, while the block benches simulate
each block's extraction.
