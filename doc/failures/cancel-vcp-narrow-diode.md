# Cancel DAC: source above the pump at slow

cp_tdc's up pump loses 2.3 % against its bias from icp = 4 to 7 at slow, because its cascode's drain
sits 0.25 V above that of the bias diode's cascode. The first cancel source lost only 1.1 % there, so
code 16 stood 1.5 % above the pump's mean current at slow and icp = 7. Its switches were wider per
microampere than the pump's, so its steering node sat 40 mV lower, and its vcp came from a diode of a
quarter of cp_tdc's width at a quarter of its current, which the narrow-width effect put 54 mV away
from cp_tdc's vcp.

The source switches now have the pump switch's current density, and vcp comes from cp_tdc's own
devices at 12.5 µA. In DC the source now stays within -0.9 and +1.1 % of the pump's mean current at
every corner and trim.
