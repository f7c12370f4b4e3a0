* attenuator: series coupling cap, gate-side shunt switch, shunt cap
.subckt attenuator pad gate shunt vss

* coupling cap, bottom plate on the pad side
XCa gate pad cap_cmim w=23u l=23u
* Ca bottom plate to substrate, estimated from the kit's Magic extraction rates for Metal5
* (7.1 aF/um2 over the plate, 27.5 aF/um of edge)
Cpad_plate pad vss 7f

* shunt switch, R_on about 110 Ohm at tt and 460 Ohm at ss_cold with shunt at vdd, from its
* gds in the ac bench's low-gain .op
XMsh gate shunt plate vss sg13_lv_nmos w=16u l=0.13u ng=8
* shunt cap for at least 21 dB of step at ff_hot
XCs plate vss cap_cmim w=82u l=82u
* wire from gate to M1, estimated
Cgate_wire gate vss 4f
.ends attenuator
