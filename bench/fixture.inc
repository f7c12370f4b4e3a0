* element, bond wires, pads and loads shared by the frontend and lna benches

* supply
Vdd vdd 0 {vdd}

* bench bias current, a kit PMOS mirror output on a supply of its own
* The probe source carries the pin current alone, without the reference branch.
Vdd_bias vdd_bias 0 {vdd}
Iref_bias bias_ref 0 1u
XMbias_ref bias_ref bias_ref vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=2
XMbias_out bias_out bias_ref vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=2
Vbias_pin bias_out ibias 0

* element behind its source, bond wire and pad
* The bond carries 0.5 Ohm, a 25 um gold wire's skin-effect resistance near the 16 GHz
* resonance of 1 nH with the pad. Without it the lossless tank stalls ngspice's time step.
Vsig sig 0 dc 0 ac 1 sin(0 0 7e6 0)
Rel sig el 32k
Cel sig el 450f
Lbond el bond 1n
Rbond bond in 0.5
Cpad in 0 100f

* reference input tied to the element return
Lbond_ref 0 bond_ref 1n
Rbond_ref bond_ref ref 0.5
Cpad_ref ref 0 100f

* next-stage load
Cload_p outp 0 25f
Cload_n outn 0 25f
