# Oscillator characterisation moved between two bands

At tt the loop bench's characterisation took ten transistor runs instead of six. The target,
4.300 GHz, lay almost half-way between the mid codes of bands 9 and 10, so the band chosen from
one band's measured mid frequency pointed to the other, and back. The search now stops at a band it
has already measured and keeps the one whose code for the target is nearest 128.
