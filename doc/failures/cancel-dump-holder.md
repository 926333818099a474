# Cancel DAC: dump held by a shorted inverter

To save three transistors, the lean `cp_cancel` first held its dump node with a diode-connected
inverter instead of a buffer from vp. The inverter sits at 0.56 to 0.61 V over the corners
whatever vp does, and the output node jumps from the dump to vp at every window opening. The
cancel bench read 18 to 24 fC at code 0 with vp at 0.45 or 0.75 V and a 16 to 21 % change of the
full code there, against 3.8 fC and 1.8 % for the cell before.

A five-transistor buffer from vp now holds the dump, as in the cell before, with a 100 µA
tail, since in this cell the dump carries the array's whole current outside the window. Code 0
reads 4 to 8 fC at the vp extremes and the full code moves by 4.3 to 5.7 %.
