* Readout buffer
* The level above the core ties its inverting input to its output, so the loop bench
* can break the loop at its own wire.
.subckt buffer vdd vss in out nbias pbias ncas pcas
Xcore vdd vss in out out nbias pbias ncas pcas buffer_core
.ends
