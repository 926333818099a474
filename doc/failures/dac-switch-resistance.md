# DAC: switch resistance broke the binary ladder

The first ladder used plain 10 kΩ rungs and 2R legs of two units, with a CMOS switch of about 180 Ω in
every leg and a matching dummy switch in the termination. Each leg was then 2R + R_on against rungs of R,
so the ladder was no longer binary and the DNL reached 0.70 LSB at code 128 (INL 0.36 LSB) at tt.

We lengthened every rung by 0.35 µm, about 90 Ω or half a switch, which brings the DNL down to 0.05 LSB
at tt and 0.13 LSB at fast, where R_on and the sheet resistance move apart the most. The switches are
sized so that the NMOS and PMOS on-resistances stay within about 15 % of each other at every corner,
because the compensation can only match one of them.
