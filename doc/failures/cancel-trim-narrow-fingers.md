# Cancel DAC: trim steps short, then the level 13 % low

The first bias leg of `cp_cancel` was cp_tdc's leg scaled by 0.2616 in width, each leg one finger:
3.95, 4.19, 2.09 and 1.05 µm against the 4 µm fingers of the pump reference diode. The narrow single
fingers of icp0 and icp1 carried 12 and 9 % less than their share, so code 16 matched the pump at
icp = 4 but stood 3.2 % lower at icp = 7 in DC at tt.

With every leg cut into fingers of one trim unit the steps were right, but the 1 µm fingers left the
whole DAC 13 % low. The fingers are now 1.2 µm, one trim unit each, with the fixed leg 6 % narrow as
in cp_tdc. Code 16 follows the pump's mean current within 0.5 % from icp = 0 to 7 at tt in DC.
