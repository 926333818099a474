# Bank bias resistors loading the tank

A band switch branch with 5 kΩ bias resistors on its switch nodes showed an off-state Q below 1.
An off switch leaves its nodes swinging with almost the full tank voltage, so a bias resistor to
the band bit, which is an AC ground, dissipates as if it hung on the tank itself. The bias resistors
are now 40 kΩ (about 1.4 % of the tank loss with every bit off), which still moves a switch node
within about 12 ns after a band change.
