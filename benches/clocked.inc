* Simulator options of the benches that clock the controller's gates: system, sink and tester.
*
* trtol=1 makes the step follow each clock edge through the flip-flops: with the default, at ff
* a whole edge and the flip-flops' outputs fell into one 1 ns step, and a counter took a wrong value.
* KLU: half again as fast on the whole chip's transient. bypass skips the evaluation of devices
* whose terminals have not moved, most of the controller's between edges (11 % faster on the sink
* bench's ff_hot deck, its current within 0.2 %).
* Each bench's tran line sets a 3 ns ceiling, which needs the step aid that scripts/ctrl_netlist.py
* writes on the controller's nets. Without the aid a step over 1 ns let a latch settle in its other
* state (design failure note on CI time).
.options trtol=1 klu bypass=1
