Design failures
===============

Bit cell lost upsets at minimum drive
-------------------------------------

With every cell device at 1 um, the bare-cell upset bench lost <I2,I3> storing 1 and <I1,I2> storing 0 at tt, and at ss also the single-node cases I2 storing 1 and I3 storing 0.
The struck nodes settled at ratio levels long enough for the gates they feed to follow.
We hardened the cell by drive (P1 to P4 at 4 um, N1 to N4 at 1.5 um), which keeps every excursion short and shallow, and every case recovers at all five corners, cold and hot.

Series write driver could not overpower the cell
------------------------------------------------

A write driver with the WEN and data devices in series (3 um each) left BL at 0.32 V at tt against the cell's 4 um P4 through its 2 um N6, so no write completed and the first macro run read 16 errors in 32 checked bits.
Each side now has its own pull-down of 5 um, gated by a local AND of WEN and the data, and 2 um cross-coupled keepers hold the high bitline.
The same four-access run then read no error.

Trailing star comments broke the netlist
----------------------------------------

A size reason written after the device as ``* text`` is not a comment in ngspice, so its last word was read as a subcircuit name.
Reasons after a device now start with ``;`` or ``$``.
