# Cancel DAC: NMOS switches that cannot pass near vp

The first draft of the lean `cp_cancel` kept a PMOS source array and an NMOS sink array and gave
both arrays NMOS bit switches, so that the bits could drive them without inverters. The source
array then delivered 19 µA instead of 39 µA at code 32 in DC at tt: an NMOS switch whose source
sits at the sum node near vp has only 0.55 V of gate drive, less its body effect, and the PMOS units
behind it went into triode. DC operating points of one unit and its switch showed the same at
vp = 0.6 V at slow with a 0.3 µm switch, and at vp = 0.75 V at slow even with a 4 µm switch.

The same limit hit the sign switch that joins the sink array to the fold's diode. That node sits
at 0.7 to 0.8 V, and an NMOS switch there starved the array in the source sign. A PMOS switch
passes it, because its source is the diode node itself.

The cell now has one array of NMOS sink units, whose bit switches sit at their units' drains, and
the source sign comes from a PMOS fold of the array's current. Every switch that carries a source
current is PMOS and every one that carries a sink current is NMOS or a transmission gate.
