*==============================================================================
* virbiq_dac.spice  binary tuning DAC and copy mirror
*==============================================================================

.subckt virbiq_dac vdd vss idref b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b holdh holdhb
+ lsup lsun lsxp lsxn lsyp lsyn qfbs irep snup snun snxp snxn snyp snyn qfbk

* ----------------------------------------------------------------------------
* Reference stack
* ----------------------------------------------------------------------------

* idref sets the cascode gate as well, so every unit drain sits at the
* diode level and no separate cascode bias is drawn from vdd.
XTOP   idref idref unit vss sg13_hv_nmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u  ; 12 x unit cascode, equal density
XREF01 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u   ; W/L 0.1, Vov near 0.25 V at I_LSB
XREF02 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF03 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF04 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF05 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF06 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF07 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF08 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF09 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF10 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF11 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u
XREF12 unit  unit  vss  vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p ps=2.68u  pd=2.68u


* ----------------------------------------------------------------------------
* Binary cells
* ----------------------------------------------------------------------------

* bit 4
XU4_01 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; reference unit
XU4_02 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_03 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_04 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_05 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_06 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_07 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_08 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_09 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_10 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_11 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_12 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_13 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_14 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_15 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XU4_16 cell4 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XC4    bit4  idref cell4 vss sg13_hv_nmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; wide and short, low VGS keeps idref low
XON4   sum   b4    bit4  vss sg13_hv_nmos w=8u  l=0.5u ng=4  as=2.12p  ad=1.52p  ps=14.12u pd=9.52u   ; small, saturates as second cascode
XOFF4  vdd   b4b   bit4  vss sg13_hv_nmos w=8u  l=0.5u ng=4  as=2.12p  ad=1.52p  ps=14.12u pd=9.52u   ; dump to vdd

* bit 3
XU3_01 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; reference unit
XU3_02 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU3_03 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU3_04 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU3_05 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU3_06 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU3_07 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU3_08 cell3 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XC3    bit3  idref cell3 vss sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; wide and short, low VGS keeps idref low
XON3   sum   b3    bit3  vss sg13_hv_nmos w=4u  l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   ; small, saturates as second cascode
XOFF3  vdd   b3b   bit3  vss sg13_hv_nmos w=4u  l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   ; dump to vdd

* bit 2
XU2_01 cell2 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   ; reference unit
XU2_02 cell2 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU2_03 cell2 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XU2_04 cell2 unit  vss   vss sg13_hv_nmos w=1u  l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XC2    bit2  idref cell2 vss sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; wide and short, low VGS keeps idref low
XON2   sum   b2    bit2  vss sg13_hv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; small, saturates as second cascode
XOFF2  vdd   b2b   bit2  vss sg13_hv_nmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   ; dump to vdd

* bit 1
XU1_01 cell1 unit  vss   vss sg13_hv_nmos w=1u l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; reference unit
XU1_02 cell1 unit  vss   vss sg13_hv_nmos w=1u l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XC1    bit1  idref cell1 vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; wide and short, low VGS keeps idref low
XON1   sum   b1    bit1  vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; small, saturates as second cascode
XOFF1  vdd   b1b   bit1  vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; dump to vdd

* bit 0
XU0_01 cell0 unit  vss   vss sg13_hv_nmos w=1u l=10u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; reference unit
XC0    bit0  idref cell0 vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; wide and short, low VGS keeps idref low
XON0   sum   b0    bit0  vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; small, saturates as second cascode
XOFF0  vdd   b0b   bit0  vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; dump to vdd


* ----------------------------------------------------------------------------
* Source copies
* ----------------------------------------------------------------------------

XPD     sum   sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; WL 32 um2, settles in 1.4 us at code 1
XPLSUP  lsup  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.2 %/V, so no cascode
XPLSUN  lsun  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPLSXP  lsxp  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPLSXN  lsxn  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPLSYP  lsyp  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPLSYN  lsyn  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPQFBS  qfbs  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPIREP  irep  sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPNFEED nfeed sum vdd vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; feeds sink mirror


* ----------------------------------------------------------------------------
* Sink copies
* ----------------------------------------------------------------------------

* The hv NMOS loses about 4 %/V in weak inversion, so the sinks are
* cascoded. A fixed vcn holds every lower drain at 0.2 to 0.4 V.
XND     ndiode   nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; W/L 4, Vdsat under 0.3 V hot
XNDC    nfeed    vcn   ndiode   vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; W/L 16, weak inversion
XNSNUP  snup_mid nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNSNUPC snup     vcn   snup_mid vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNSNUN  snun_mid nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNSNUNC snun     vcn   snun_mid vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNSNXP  snxp_mid nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNSNXPC snxp     vcn   snxp_mid vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNSNXN  snxn_mid nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNSNXNC snxn     vcn   snxn_mid vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNSNYP  snyp_mid nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNSNYPC snyp     vcn   snyp_mid vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNSNYN  snyn_mid nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNSNYNC snyn     vcn   snyn_mid vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XNQFBK  qfbk_mid nfeed vss      vss sg13_hv_nmos w=12u l=3u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNQFBKC qfbk     vcn   qfbk_mid vss sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* sink cascode gate
XBU pbias unit  vss vss sg13_hv_nmos w=1u   l=10u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  ; fixed unit, 0.2 uA
XBP pbias pbias vdd vdd sg13_hv_pmos w=2u   l=4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  ; small, accuracy not needed
XBQ vcn   pbias vdd vdd sg13_hv_pmos w=2u   l=4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XBX vcn   vcn   vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; W/L 0.03 puts vcn near 1 V


* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------

XHREF  idref holdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, leakage only
XHUNIT unit  holdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHSUM  sum   holdhb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHFEED nfeed holdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHCN   vcn   holdh  vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHPB   pbias holdhb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XWUNIT unit  vss cparasitic c=20f  ; runs along 43 cells
XWREF  idref vss cparasitic c=20f
XWSUM  sum   vss cparasitic c=15f  ; nine gates
XWFEED nfeed vss cparasitic c=10f  ; eight gates
XWCN   vcn   vss cparasitic c=10f

.ends virbiq_dac
