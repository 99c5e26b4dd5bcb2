* Probes of the whole-circuit testbench

* V2 and the power into the rectifier and into the load
Bv2 v2 0 v=v(ac_p)-v(ac_n)
Bpin pin 0 v=(v(ac_p)-v(ac_n))*i(vsense_i2)
Bpout pout 0 v=v(load)*i(vsense_out)

* MN on where its gate is above the replica threshold
Bduty duty 0 v=0.5+0.5*tanh((v(xdut.gn)-v(threshold))/0.01)

* Effective peak of V2, pi/2 times its rectified mean
Bpeak peak 0 v=abs(v(ac_p)-v(ac_n))*pi/2
