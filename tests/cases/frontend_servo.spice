* Fake frontend: output current GAIN_AMP or GAIN_BYP times the input, off by
* SHARE_AMP or SHARE_BYP of it per volt of the node servo from SETPOINT,
* common mode COMMON_LEVEL off by COMMON_AMP or COMMON_BYP volts per volt of
* it, and servo returns to SETPOINT through an RC of TAU
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Vsetpoint setpoint vss SETPOINT
Rservo setpoint servo 1k
Cservo servo vss {TAU / 1e3}
Bdifference difference vss V = 1e3 * v(inp, inn) * (GAIN_AMP + (GAIN_BYP - GAIN_AMP) * v(mode, vss) / v(vdd, vss))
+ * (1 + (SHARE_AMP + (SHARE_BYP - SHARE_AMP) * v(mode, vss) / v(vdd, vss)) * (v(servo, vss) - SETPOINT))
Bcommon common vss V = COMMON_LEVEL + (COMMON_AMP + (COMMON_BYP - COMMON_AMP) * v(mode, vss) / v(vdd, vss)) * (v(servo, vss) - SETPOINT)
Bpositive outp vss V = v(common, vss) + v(difference, vss) / 2
Bnegative outn vss V = v(common, vss) - v(difference, vss) / 2
.ends
