# Follower gate current on vcm_sense

Lengthening the squarer followers from 20 to 40 um raised vcm by 28 mV, but
their gate current, drawn through the PGA's common-mode sense resistors
(about 3.5 Mohm seen from vcm_sense), pulled the replica gates 35 uV below the
pair's common mode. The squarer then drew 5.9 pA at zero input instead of
2.6 pA, and E at zero input rose from 0.5 to 1.6 mV in far-field. The
followers stay at 0.15/20 um, where the offset is 9 uV.

With the followers gone, vcm_sense drives only the replica steering switches
and the gates of the short-device stacks.
