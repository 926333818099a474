# ldo: filtered reference took 5 us to come up

The reference filter capacitor was charged by ib alone (10 uA into 37 pF), and the bypass opened
before it was full, so the output took about 5 us to reach 95 %. Returning the capacitor to the Vgs
node made start-up fast but passed supply ripple into the reference (PSRR fell by 10 dB). A permanent
4x mirror for the reference did the same, because the mirror's drain follows the supply and
drain-induced barrier lowering in weak inversion moved its current by about 50 %/V. The final design
keeps the quiet ib-only reference and adds a 4x replica that drives the capacitor only during the
bypass and is then switched off. Start-up is now 0.8 to 1.5 us after en.
