Comparator latch at mid-rail under power-down
=============================================

With the re-centred trim array and the delayed strobe, the supply current under PD at ff_hot read
39.2 uA on the extracted core, against 2.2 uA on the schematic, and 212.6 uA when G alone was
extracted. An operating point of the 212.6 uA case showed 20 uA in each device of comparator 3's
NOR latch and 24 uA in the inverter behind it: the latch sat at its balanced point.

Under PD the strobe is low, so both set inputs of every NOR latch are low and nothing chooses a
state. Comparator 3 compares T3 with itself, so its latch is exactly symmetric, and the operating
point could land on the metastable solution and stay there through the transient. Which netlist
landed there was a matter of chance. In silicon noise would settle the latch, but its state at
release was undefined in any case.

Each level of the quantizer now has a minimum NMOS that pulls Q low while PD is high, so every
latch holds Q low and QB high under PD and starts from that state at release. The PD current at
ff_hot is then 1.35 uA with the extracted core, with G alone extracted and on the schematic.
