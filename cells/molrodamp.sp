* molrodamp preamplifier

.subckt molrodamp VDD VSS IREF RFIN TEST OUT DUM INJ

* bias
xbias VDD VSS IREF VBP VBPC VBT VBNC molrodamp_bias

* amplifier core
* AOUT and FB are separate core pins so that a loop probe can sit between them
xcore VDD VSS RFIN OUT AOUT AOUT VBP VBPC VBT VBNC molrodamp_core

* test path
xtpath VDD VSS RFIN TEST DUM INJ molrodamp_tpath

.ends molrodamp
