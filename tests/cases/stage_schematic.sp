* Schematic port order of the made-up stage
.subckt small VDD VSS IN OUT
.ends small
