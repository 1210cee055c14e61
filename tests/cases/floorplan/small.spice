* Pins of the small case
.subckt small A B Y VDD VSS
.ends small
