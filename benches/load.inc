* bench load that follows VOUT
* The set node gives the current in mA. Below about 0.2 V the current fades out, so a disabled
* regulator is not pulled below ground through its junctions.
.subckt follow_load out vss set
bload out vss i = 1m * v(set) * (1 - exp(-max(v(out, vss), 0) / 50m))
.ends follow_load
