* Simulator options of the benches that clock the controller's gates: system, sink and tester.
*
* trtol=1 makes the step follow each clock edge through the flip-flops: with the default, at ff
* a whole edge and the flip-flops' outputs fell into one 1 ns step, and a counter took a wrong value.
* KLU: half again as fast on the whole chip's transient. bypass skips the evaluation of devices
* whose terminals have not moved, most of the controller's between edges (11 % faster on the sink
* bench's ff_hot deck, its current within 0.2 %).
* cshunt: 6 fF from every node to ground, an estimate beyond the wire loads of the controller's
* netlist (make kit-cell-caps: Magic extracts 1.2 to 3.1 fF of wiring on the kit's flip-flop
* nodes). With the 1 fF estimate alone a step over 1 ns let a latch settle in its other state; a
* 2 fF shunt still miscounted at 2 ns on ff_hot, and 4 or 6 fF kept the 1 ns logic at 2 to 3 ns
* (design failure note on CI time). Each bench's tran line sets the 3 ns ceiling that needs it.
.options trtol=1 klu bypass=1 cshunt=6e-15
