* Made-up cell library in the layout of the kit's cell SPICE
.subckt cell_inv Y A VDD VSS
XN0 Y A VSS VSS nmos_model w=1u l=0.13u
XP0 Y A VDD VDD pmos_model w=2u l=0.13u
.ends
* End of subcircuit definition.

.subckt cell_buf X A VDD VSS
XN0 mid A VSS VSS nmos_model w=1u l=0.13u
XP0 mid A VDD VDD pmos_model w=2u l=0.13u
XN1 X mid VSS VSS nmos_model w=1u l=0.13u
XP1 X mid VDD VDD pmos_model w=2u l=0.13u
.ends

.subckt cell_fill VDD VSS
.ends
