* StrongARM comparator with signal and reference pairs, NOR latch behind buffers
.subckt comparator VDD VSS INP INN REFP REFN STB VBT Q QB

* tails
* Each signal input shares a pair and a tail with its own reference tap, so a common-mode gap
* between G and the ladder cancels only while both tails carry the same charge. The current
* source sits above the strobe switch so that each tail node slews down at the same rate.
* With the source below the switch, the higher tail dumped more charge into the switch node.
XMCA TAILA VBT SA VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x the bias diode, about 20 uA
XMCB TAILB VBT SB VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMCA
XMTA SA STB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop below the source
XMTB SB STB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMTA

* positive pair, INP against REFP
XMSP X INP TAILA VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.6 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ high overdrive keeps the pair linear; four times the area of the first cut, for the offset
XMRP Y REFP TAILA VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.6 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XMSP

* negative pair, INN against REFN
XMSN Y INN TAILB VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.6 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XMSP
XMRN X REFN TAILB VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.6 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XMSP

* regenerative pair
XMNX AX AY X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, low load on X
XMNY AY AX Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMNX
XMPX AX AY VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no drain bias while STB is low
XMPY AY AX VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMPX

* precharge while STB is low
XMRAX AX STB VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ resets within the 90 ns phase
XMRAY AY STB VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches XMRAX
XMRX X STB VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clears the X memory
XMRY Y STB VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches XMRX

* buffers on the regeneration nodes
* A latch hung directly on AX and AY loads them by its own state, which gave a memory of
* several millivolts. These inverters load both sides alike whatever the last decision was.
XMIXN SX AX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on AX
XMIXP SX AX VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long against leakage under PD
XMIYN SY AY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMIXN
XMIYP SY AY VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMIXP

* NOR latch, Q rises when SX rises
XMQBN1 QB SX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQBN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQBP1 QBM SX VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series, long against leakage
XMQBP2 QB Q QBM VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series, long against leakage
XMQN1 Q SY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQP1 QM SY VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series, long against leakage
XMQP2 Q QB QM VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.25 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ two in series, long against leakage
.ends comparator
