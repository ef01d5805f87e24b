.subckt pa_top VDD VDDPA VSS RFIN_P RFIN_N RFOUT_P RFOUT_N IREF REFP REFN PD LOOP_EN
+ BASE0 BASE1 BASE2 BASE3 BASE4 GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 CMP_CLK CMP CMPB

* BIAS AND DACS
xbias VDD VSS IREF PD idacb idacg ibase iq isense idet ireg pa_bias
xdacb VDD VSS idacb BASE0 BASE1 BASE2 BASE3 BASE4 ibase PD pa_idac5
xdacg VDD VSS idacg GAIN0 GAIN1 GAIN2 GAIN3 GAIN4 igain PD pa_idac5

* SIGNAL PATH
xdrv VDD VSS RFIN_P RFIN_N drvp drvn vct ibase ireg PD pa_drv
xint drvp drvn vct gp gn vfb pa_xfmr lpri=8.0n lsec=17.5n cpw=2.09 cpl=2.09 csw=2.09 csl=2.09
xcore VDD VSS gp gn vfb dp dn iq isense igain LOOP_EN PD pa_core
xout dp dn VDDPA RFOUT_P RFOUT_N VSS pa_xfmr lpri=4.4n lsec=6.2n cpw=17 cpl=17 csw=14 csl=14

* DETECTOR AND COMPARATOR
xdet VDD VSS RFOUT_P RFOUT_N REFP REFN detp detn idet PD pa_det
xcmp VDD VSS detp detn CMP_CLK PD CMP CMPB pa_cmp

* WIRE LOAD ESTIMATES
cw_drvp drvp VSS 25f
cw_drvn drvn VSS 25f
cw_gp gp VSS 25f
cw_gn gn VSS 25f
cw_dp dp VSS 30f
cw_dn dn VSS 30f
cw_outp RFOUT_P VSS 40f
cw_outn RFOUT_N VSS 40f
cw_ibase ibase VSS 40f
cw_igain igain VSS 40f
cw_iq iq VSS 30f
cw_detp detp VSS 10f
cw_detn detn VSS 10f
.ends
