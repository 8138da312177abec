* Fake frontend: output current GAIN_AMP or GAIN_BYP times the input, off by
* SHARE_AMP or SHARE_BYP of it per volt of the node servo from SETPOINT, and
* servo returns to SETPOINT through an RC of TAU
.subckt frontend inp inn outp outn mode iref vdd vss
Rinput inp inn 1
Vground inn vss 0
Riref iref vss 1k
Vsetpoint setpoint vss SETPOINT
Rservo setpoint servo 1k
Cservo servo vss {TAU / 1e3}
Bdifference difference vss V = 1e3 * v(inp, inn) * (GAIN_AMP + (GAIN_BYP - GAIN_AMP) * v(mode, vss) / v(vdd, vss))
+ * (1 + (SHARE_AMP + (SHARE_BYP - SHARE_AMP) * v(mode, vss) / v(vdd, vss)) * (v(servo, vss) - SETPOINT))
Bpositive outp vss V = 0.9 + v(difference, vss) / 2
Bnegative outn vss V = 0.9 - v(difference, vss) / 2
.ends
