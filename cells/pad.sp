.subckt pad PAD VDD VSS

* esd
XDVDD VDD PAD VSS diodevdd_2kv  $ 28 fF at 1.0 V
XDVSS VDD PAD VSS diodevss_2kv  $ 25 fF at 1.0 V

.ends pad
