# PGA common-mode loop unstable

The first CMFB drove the whole first-stage NMOS load from one diode fed by the
CMFB pair. The common-mode transconductance into the first-stage outputs then
equals the load current over n UT, as large as gm1, while the common-mode loop
has a feedback factor of 1 instead of 1/5. The 40 um long load gates also put
about 3 pF on the 20 nA diode, a pole near 28 kHz. pga_ac read cm_pm_deg =
-23 at 19 kHz.

The load is now split into a fixed part mirrored from a 10 nA NMOS diode and a
CMFB share of about a tenth, on 10 um devices. The common-mode loop crosses at
2.5 kHz with 84 to 94 degrees over the corners.
