probe of the bias block
Vdd vdd 0 {vdd}
Iref vdd iref 100n
X1 vdd 0 iref nbias pbias ncas pcas pump_n pump_p bias
Vm1 vdd m1 0
XMt1 x pbias m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vx x 0 0.9
Vm2 y 0 0
XMt2 y2 nbias y 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vy y2 0 0.9
.control
op
print v(iref) v(nbias) v(pbias) v(ncas) v(pcas) v(pump_n) v(pump_p) i(vdd) i(vm1) i(vm2)
.endc
.end
