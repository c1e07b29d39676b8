* TROVA analog core with its always-on block; the logic connects on the L* nets

.subckt trova_core VIN VREF VDD VSS CLK EN
+ DATA[7] DATA[6] DATA[5] DATA[4] DATA[3] DATA[2] DATA[1] DATA[0] DONE
+ VSW LCLK LRST_N LCMP LSAMPLE LTIE LCMPCLK
+ LPDN[6] LPDN[5] LPDN[4] LPDN[3] LPDN[2] LPDN[1] LPDN[0]
+ LNDN[7] LNDN[6] LNDN[5] LNDN[4] LNDN[3] LNDN[2] LNDN[1] LNDN[0]
+ LDATA[7] LDATA[6] LDATA[5] LDATA[4] LDATA[3] LDATA[2] LDATA[1] LDATA[0] LDONE

* header, synchroniser and clamps
xaon CLK EN VDD VSW VSS LCLK LRST_N LSAMPLE LTIE LCMPCLK
+ LPDN[6] LPDN[5] LPDN[4] LPDN[3] LPDN[2] LPDN[1] LPDN[0]
+ LNDN[7] LNDN[6] LNDN[5] LNDN[4] LNDN[3] LNDN[2] LNDN[1] LNDN[0]
+ LDATA[7] LDATA[6] LDATA[5] LDATA[4] LDATA[3] LDATA[2] LDATA[1] LDATA[0] LDONE
+ SAMPLE TIE CMPCLK PDN[6] PDN[5] PDN[4] PDN[3] PDN[2] PDN[1] PDN[0]
+ NDN[7] NDN[6] NDN[5] NDN[4] NDN[3] NDN[2] NDN[1] NDN[0]
+ DATA[7] DATA[6] DATA[5] DATA[4] DATA[3] DATA[2] DATA[1] DATA[0] DONE trova_aon

* sampling
* TOP_N is let go half a cycle before TOP_P, ahead of the N array's first step.
xsampleb SAMPLE VSS VSS VDD VDD SAMPLEB sky130_fd_sc_hd__inv_2
xtgate VIN TOPP TOPN SAMPLE SAMPLEB VDD VSS trova_tgate
xtieb TIE VSS VSS VDD VDD TIEB sky130_fd_sc_hd__inv_1
xtie VREF TOPN TIEB VDD trova_tie

* arrays and drivers
* The P array's largest capacitor never switches. Its bottom plate sits on VSS, so TOP_P
* does not follow VREF during a conversion, and bit 7 of the P driver is left idle.
xcdacp TOPP VSS BP6 BP5 BP4 BP3 BP2 BP1 BP0 VSS trova_cdacp
xdrvp VSS PDN[6] PDN[5] PDN[4] PDN[3] PDN[2] PDN[1] PDN[0]
+ BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 VREF VSS trova_dacdrv
xcdacn TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS trova_cdac
xdrvn NDN[7] NDN[6] NDN[5] NDN[4] NDN[3] NDN[2] NDN[1] NDN[0]
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VSS trova_dacdrv

* trims
* Each top plate must carry 256 units. The N side's fixed part (tie, comparator input in
* reset, routing) measures 0.93 to 1.21 u over the corners with the comparator as drawn
* (top_cap on commit 271c982), so it takes no trim. The P array's never-switched capacitor is trimmed in
* trova_cdacp for the constant parasitic of the sampling gate and the comparator input only.

* top-plate routing to the comparator, estimate
cwtopp TOPP VSS 5f
cwtopn TOPN VSS 5f

* decision
xcmp TOPP TOPN CMPCLK OUTP OUTN VDD VSS trova_comparator
xlatch OUTP OUTN LCMP VDD VSS trova_srlatch
.ends
