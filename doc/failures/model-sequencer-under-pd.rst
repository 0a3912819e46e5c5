Sequencer outputs unknown at the start of the model run
=======================================================

The first model run printed x for RST and VALID until the first clock edge after PD fell, and the
runner rejected the output. The testbench started PD high from its declaration, which is not an
event, so the sequencer's asynchronous clear never fired and its flops stayed unknown until a
clock edge with PD low.

The testbench now starts PD low and raises it 1 ns later, before the first clock edge, so the
clear fires in both Icarus and Verilator and RST is high from the first printed cycle, as it is
in the macro under PD.
