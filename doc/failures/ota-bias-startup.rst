OTA bias with a second, dead state
==================================

With every PMOS mirror cascoded by VCPS, and VCPS itself pulled down by a mirror of VBN, the
bias had a state with no current: VBN low, VCPS at VDD and every cascode off. The loop bench
found it in one of its two OTA copies at tt, with VBN at 0.11 V against 0.73 V in the other.

The two mirrors that feed VBN and VCN no longer have cascodes. Once the bias block sinks
its 20 uA, IB falls, VBN rises and VCPS follows, so the dead state is gone. The tail ratio
was cut from 18 to 16 to absorb the higher current of the uncascoded mirror.
