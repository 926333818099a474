# vref: vvar filter bypass did not conduct

The start-up bypass of the vvar filter was an NMOS switch driven by the 1.2 V bypass signal. With
both ends near 1.0 V it had almost no gate drive, and vvar was still 15 to 20 % low 4 us after en.
We replaced it with a PMOS switch driven by a second inverter (bypb), so it is fully on during the
window. vvar now follows vrefdac within the 2.1 to 2.8 us start-up of the block.
