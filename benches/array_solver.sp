* SOLVER AID OF THE ARRAY
* Every array bench includes this block, with the array at xarray and the ADC's line and capacitor at
* line and held. The post script bounds the point that Newton accepts at every site.
* As in the channel benches, Newton starts the nodes behind tera-ohm elements at mid-rail. Under reset
* every gate is open, so the line and the ADC's capacitor start there too. With eight sites, dynamic
* gmin stepping needs more than the default 100 iterations at a step (six sites converged with them).
* The size of the gmin steps depends on the solver, so each deck sets its own.
.nodeset v(xarray.inp0)={vdd/2} v(xarray.inn0)={vdd/2} v(xarray.out0)={vdd/2}
+ v(xarray.inp1)={vdd/2} v(xarray.inn1)={vdd/2} v(xarray.out1)={vdd/2}
+ v(xarray.inp2)={vdd/2} v(xarray.inn2)={vdd/2} v(xarray.out2)={vdd/2}
+ v(xarray.inp3)={vdd/2} v(xarray.inn3)={vdd/2} v(xarray.out3)={vdd/2}
+ v(xarray.inp4)={vdd/2} v(xarray.inn4)={vdd/2} v(xarray.out4)={vdd/2}
+ v(xarray.inp5)={vdd/2} v(xarray.inn5)={vdd/2} v(xarray.out5)={vdd/2}
+ v(xarray.inp6)={vdd/2} v(xarray.inn6)={vdd/2} v(xarray.out6)={vdd/2}
+ v(xarray.inp7)={vdd/2} v(xarray.inn7)={vdd/2} v(xarray.out7)={vdd/2}
+ v(xarray.xservo.gate)={vdd/2} v(line)={vdd/2} v(held)={vdd/2}
+ v(xarray.xinput0.settle_tap)={vdd/2} v(xarray.xinput0.zdrive)={vdd/2}
+ v(xarray.xinput1.settle_tap)={vdd/2} v(xarray.xinput1.zdrive)={vdd/2}
+ v(xarray.xinput2.settle_tap)={vdd/2} v(xarray.xinput2.zdrive)={vdd/2}
+ v(xarray.xinput3.settle_tap)={vdd/2} v(xarray.xinput3.zdrive)={vdd/2}
+ v(xarray.xinput4.settle_tap)={vdd/2} v(xarray.xinput4.zdrive)={vdd/2}
+ v(xarray.xinput5.settle_tap)={vdd/2} v(xarray.xinput5.zdrive)={vdd/2}
+ v(xarray.xinput6.settle_tap)={vdd/2} v(xarray.xinput6.zdrive)={vdd/2}
+ v(xarray.xinput7.settle_tap)={vdd/2} v(xarray.xinput7.zdrive)={vdd/2}
.options method=gear itl1=2000
