* filter_agree_filter_only.spice that includes its OTA itself
.include filter_agree_ota.spice
* The gain is -(R2/R1)(1 + s R1 C1)/(1 + s R2 C2) with R1 = 1 Mohm, R2 = 2 Mohm, C2 = 10 pF and C1 = 10 pF,
* 20 pF or 40 pF in the modes open, s1 and s12. Behavioural conductances of 1 S and 1 pS stand in for the
* switches, because ngspice's sw element stays open in an AC run.

.subckt shelf_filter VDD VSS VIN VCM VOUT S1 S2 IBIAS
xamp VDD VSS VCM INN VOUT IBIAS ota
r1 VIN INN 1meg
r2 INN VOUT 2meg
c1a VIN INN 10p
c2 INN VOUT 10p
* C1b joins C1a when S1 is high, else its plate sits at VCM
c1b VIN PLATE1 10p
bs1 PLATE1 INN i = v(PLATE1,INN) * (v(S1,VSS) > 0.6 ? 1 : 1e-12)
bk1 PLATE1 VCM i = v(PLATE1,VCM) * (v(S1,VSS) > 0.6 ? 1e-12 : 1)
* C1c joins when S2 is high
c1c VIN PLATE2 20p
bs2 PLATE2 INN i = v(PLATE2,INN) * (v(S2,VSS) > 0.6 ? 1 : 1e-12)
bk2 PLATE2 VCM i = v(PLATE2,VCM) * (v(S2,VSS) > 0.6 ? 1e-12 : 1)
.ends shelf_filter
