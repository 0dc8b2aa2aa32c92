Logic whose co-simulation library is missing; ngspice goes on without it
* A deck for the model bench's log check: the d_cosim below names a library that is not built.
Vin in 0 pulse(0 1 0 1n 1n 50n 100n)
Aadc [in] [din] sense
.model sense adc_bridge in_low=0.5 in_high=0.5
Alogic [din] [dout] logic
.model logic d_cosim simulation="$ROOT/build/no_such_library.so"
.tran 1n 200n
.control
run
.endc
.end
