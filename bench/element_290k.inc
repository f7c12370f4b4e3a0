* element resistor to 290 K for the noise figure
* An instance temp= on Rel is computed 27 K too hot in this ngspice, so we move the
* resistor with dtemp after the op instead. Every other device stays at the corner.
let element_dtemp = 16.85 - @rel[temp]
alter rel dtemp = $&element_dtemp
