* goldcrest-sar analog top
.include bootstrap.sp
.include cdac.sp
.include comparator.sp
.include bias.sp

.subckt goldcrest_sar INP INN VREF SAMPLE TE STROBE
+ PH8 PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0
+ PL8 PL7 PL6 PL5 PL4 PL3 PL2 PL1 PL0
+ NH8 NH7 NH6 NH5 NH4 NH3 NH2 NH1 NH0
+ NL8 NL7 NL6 NL5 NL4 NL3 NL2 NL1 NL0
+ CMP VDDP VDD VSS
XBLOCKS INP INN VREF SAMPLE TE STROBE
+ PH8 PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0
+ PL8 PL7 PL6 PL5 PL4 PL3 PL2 PL1 PL0
+ NH8 NH7 NH6 NH5 NH4 NH3 NH2 NH1 NH0
+ NL8 NL7 NL6 NL5 NL4 NL3 NL2 NL1 NL0
+ CMP VDDP VDD VDD VDD VDD VSS goldcrest_sar_blocks
.ends goldcrest_sar

* blocks with their supplies apart
* VDD is split by block so that the power bench can measure each share.
.subckt goldcrest_sar_blocks INP INN VREF SAMPLE TE STROBE
+ PH8 PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0
+ PL8 PL7 PL6 PL5 PL4 PL3 PL2 PL1 PL0
+ NH8 NH7 NH6 NH5 NH4 NH3 NH2 NH1 NH0
+ NL8 NL7 NL6 NL5 NL4 NL3 NL2 NL1 NL0
+ CMP VDDP VDDSWITCH VDDDAC VDDCMP VDDBIAS VSS

* sampling switches
XSWITCHP INP TOPP SAMPLE VDDSWITCH VSS bootstrap
XSWITCHN INN TOPN SAMPLE VDDSWITCH VSS bootstrap

* capacitor arrays
XDACP TOPP SAMPLE
+ PH8 PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 PL8 PL7 PL6 PL5 PL4 PL3 PL2 PL1 PL0
+ VREF VSS VDDDAC cdac
XDACN TOPN SAMPLE
+ NH8 NH7 NH6 NH5 NH4 NH3 NH2 NH1 NH0 NL8 NL7 NL6 NL5 NL4 NL3 NL2 NL1 NL0
+ VREF VSS VDDDAC cdac

* comparator and bias
XCOMPARATOR TOPP TOPN TE STROBE IBIAS CMP VDDP VDDCMP VSS comparator
XBIAS IBIAS TE VDDBIAS VSS bias

* wire estimates
* Top plates run from the switches across the array to the comparator, about 300 um each.
CWTOPP TOPP VSS 10f
CWTOPN TOPN VSS 10f
CWIBIAS IBIAS VSS 15f
CWSAMPLE SAMPLE VSS 20f
CWTE TE VSS 10f
CWSTROBE STROBE VSS 10f
CWCMP CMP VSS 10f
CWPH8 PH8 VSS 4f
CWPH7 PH7 VSS 4f
CWPH6 PH6 VSS 4f
CWPH5 PH5 VSS 4f
CWPH4 PH4 VSS 4f
CWPH3 PH3 VSS 4f
CWPH2 PH2 VSS 4f
CWPH1 PH1 VSS 4f
CWPH0 PH0 VSS 4f
CWPL8 PL8 VSS 4f
CWPL7 PL7 VSS 4f
CWPL6 PL6 VSS 4f
CWPL5 PL5 VSS 4f
CWPL4 PL4 VSS 4f
CWPL3 PL3 VSS 4f
CWPL2 PL2 VSS 4f
CWPL1 PL1 VSS 4f
CWPL0 PL0 VSS 4f
CWNH8 NH8 VSS 4f
CWNH7 NH7 VSS 4f
CWNH6 NH6 VSS 4f
CWNH5 NH5 VSS 4f
CWNH4 NH4 VSS 4f
CWNH3 NH3 VSS 4f
CWNH2 NH2 VSS 4f
CWNH1 NH1 VSS 4f
CWNH0 NH0 VSS 4f
CWNL8 NL8 VSS 4f
CWNL7 NL7 VSS 4f
CWNL6 NL6 VSS 4f
CWNL5 NL5 VSS 4f
CWNL4 NL4 VSS 4f
CWNL3 NL3 VSS 4f
CWNL2 NL2 VSS 4f
CWNL1 NL1 VSS 4f
CWNL0 NL0 VSS 4f
.ends goldcrest_sar_blocks
