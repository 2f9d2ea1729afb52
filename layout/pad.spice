* pad, extracted netlist for the lane benches
* Magic does not extract the kit's ESD diodes, so the diodes are the schematic's and the
* capacitors are Magic's wiring capacitance of the drawn pad (build/gds/pad.gds from
* layout/driver.py), copied from the flat extraction of `signoff run signoff/output.toml
* --only drawn`. Copy them again whenever the pad is redrawn.
.subckt pad PAD VDD VSS
XDVDD VDD PAD VSS diodevdd_2kv
XDVSS VDD PAD VSS diodevss_2kv
Cw0 PAD VSS 137.48f
Cw1 PAD VDD 12.93f
Cw2 VDD VSS 34.66f
.ends pad
