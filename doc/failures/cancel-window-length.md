# Cancel DAC window longer than half a period

With one steering per array, the window opens when the falling clk_ref edge has passed three inverters
and a NAND, and closes when the rising edge has passed the same chain with the other edges. The rise
and fall delays differ, so the window was longer than half a period, and the full code's charge stood
2.3 % above the pump's at tt and fast and 5.5 % at slow (`cancel` bench, icp = 7). Wider NMOS sum
switches moved the worst case from the sink to the source and doubled the charge at code 0 (8.7 fC at
slow) through their channel charge, so they were not kept.

The units are now 3 % narrower than a diode finger, which centres the corners: `cancel_match` reads
3.0, 2.9 and 2.8 % at tt, slow and fast. The model takes the cell's own charge a unit from its fit, so
the residue is the pump's and the cell's difference only.
