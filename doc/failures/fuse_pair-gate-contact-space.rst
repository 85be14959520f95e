Program row too close to its gate contacts
==========================================

Failure
-------

The first drawing of the 28-finger program row failed the PDK's M1.b at 56 places along
the row's top edge, with 0.115 um between the strips' Metal1 and the gate contacts.

Cause
-----

With gate contacts on the top side only, the device generator centres its cell on a
bounding box that holds those contacts, so Activ started 0.095 um below where the script
drew the strips' wider Metal1 from. The Metal1 then ended 0.115 um short of the contact
pads instead of 0.21 um.

Fix
---

fuse_pair.tcl places the row 0.095 um higher, so that Activ starts at the row's reference
height, and the strips' Metal1 ends 0.21 um below the gate contacts. DRC passes.
