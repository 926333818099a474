# Cancel DAC: sink 1 to 3 % above the source

With l = 1 µm NMOS sources and 0.5 µm cascodes at the pump's densities, the sink array ran 1.3 % above
the source at tt and up to 3.3 % at fast, and it moved by 2.5 % from vp = 0.45 to 0.75 V. The sources sat
at only 0.10 to 0.18 V of drain voltage, and the units' cascodes, whose drains sit near vp, held their
sources about 6 mV above the diode's cascode, whose drain is its own 0.37 V gate. In weak inversion that
is about 1 %.

The sink's sources are now l = 2 µm and their cascodes l = 1 µm, which holds them within 1 % over vp =
0.45 to 0.75 V. The PMOS leg that feeds the NMOS diode is 1.4 % narrow, which puts the sink on the
source's level in the middle of the corners. In DC the sink now stays within -0.7 and +1.6 % of the
source at every corner and trim.
