* bench side of the pins: references, bias, test inputs idle and the ATEST load

* references through 10 kOhm
vref1 ref1_src 0 0.5
rref1 ref1_src vref1 10k
vref2 ref2_src 0 0.5
rref2 ref2_src vref2 10k

* bias current into the pin with its 1 MOhm shunt
ibias 0 ibias 10u
rbias ibias 0 1meg

* ATEST load
ratest atest 0 10meg
catest atest 0 10p
