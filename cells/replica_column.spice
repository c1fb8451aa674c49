.subckt replica_column DBL DBLB RWL VDD VSS

* CELLS
* Every row opens on the replica wordline, so the dummy bitline falls 16 times as fast as a real one, and
* the replica row carries the 32 access gates of a real row.
XC0 DBL DBLB RWL VDD VSS replica_cell
XC1 DBL DBLB RWL VDD VSS replica_cell
XC2 DBL DBLB RWL VDD VSS replica_cell
XC3 DBL DBLB RWL VDD VSS replica_cell
XC4 DBL DBLB RWL VDD VSS replica_cell
XC5 DBL DBLB RWL VDD VSS replica_cell
XC6 DBL DBLB RWL VDD VSS replica_cell
XC7 DBL DBLB RWL VDD VSS replica_cell
XC8 DBL DBLB RWL VDD VSS replica_cell
XC9 DBL DBLB RWL VDD VSS replica_cell
XC10 DBL DBLB RWL VDD VSS replica_cell
XC11 DBL DBLB RWL VDD VSS replica_cell
XC12 DBL DBLB RWL VDD VSS replica_cell
XC13 DBL DBLB RWL VDD VSS replica_cell
XC14 DBL DBLB RWL VDD VSS replica_cell
XC15 DBL DBLB RWL VDD VSS replica_cell

.ends replica_column
