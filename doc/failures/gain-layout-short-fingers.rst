Gain stage layout with a 32-finger bias device
==============================================

The first layout of the 16:1 loop drew XMBB as one generator device of 32 fingers at L = 0.25 um,
to keep the NMOS row inside G's width, and XMBA as one of two fingers. ``make all`` stopped in the
extraction with the ports VSS and OUTP shorted, and Magic printed a stub clash of NK with KICK.

Three faults did it. The generator puts the gate contacts of a multi-finger device shorter than
its contact pitch on alternate sides, so half of XMBB's gates and one of XMBA's sat on the bottom
contact row, which nothing joined to the top one. The resistor array's new VSS dummy column lay
under the metal3 drop from XCCP to the OUTP track. The start-up device XMSN, moved along the row,
put its KICK stub 0.4 um from the NK stub of XMPC coming down from the PMOS row.

1. A ``tiegates`` procedure joins both gate rows of XMBA and XMBB with metal1 just outside their end
   strips.
2. XCCP and XCCN moved 1.2 um to the left.
3. XMSN and the devices right of it moved 0.4 um to the right.
4. LVS and DRC (Magic and KLayout) pass, and G's area is 9,305 um^2 against 9,233 um^2.
