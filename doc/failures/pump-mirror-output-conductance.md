# Pump currents 6 % high at every code

The reference diode sits at about 0.41 V while the fixed bias legs feed cascoded diodes near 0.63 V.
Even at L = 2 um (and 4 um, which we tried) the PSP model gives these mirrors about 25 %/V of output
conductance, so both pumps ran 5.8 % high and I_cp was 0.27 mA at code 0 instead of 0.25 mA. The switched
legs lose part of that in their switch, so the trim steps were already right. We narrowed the two fixed
legs by 6 %: the codes now give 0.254, 0.505 and 0.693 mA (0, 4, 7) and the TDC pump 99.5 uA at tt.
