# Magic: the routed sequencer from the flow's GDS to a SPICE netlist with its wiring capacitance
# Run from the extraction folder with the kit's magicrc; the GDS path comes in SEQUENCER_GDS.

gds read $env(SEQUENCER_GDS)
load sequencer
select top cell

extract path .
extract all

# Devices and coupling capacitance, no resistance
ext2spice lvs
ext2spice cthresh 0
ext2spice -o sequencer.spice

quit -noprompt
