* =============================================================================
* lpf.spice : second-order loop filter with preset ladder
* =============================================================================
.subckt lpf vdd vss vctrl preset preset_hi

* -----------------------------------------------------------------------------
* Loop filter
* -----------------------------------------------------------------------------
XR1   vctrl vz    vss  sky130_fd_pr__res_high_po w=1.41 l=36.95   $ 8.8 k at tt, fz 0.45 MHz with C1
XC2   vctrl vss        sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2.0 pF unit, fp 9 MHz

* C1 is twenty units of C2, so C1/C2 tracks over process
XC1a  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1b  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1c  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1d  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1e  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1f  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1g  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1h  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1i  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1j  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1k  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1l  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1m  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1n  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1o  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1p  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1q  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1r  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1s  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1t  vz vss  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* -----------------------------------------------------------------------------
* Preset control
* -----------------------------------------------------------------------------
* preset selects the lower tap, preset with preset_hi the upper one. Each
* switch is driven from its own select and complement, so that a preset_hi
* with preset low connects nothing. Minimum devices: they drive only the
* switches' gates.
XMN1  presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1  presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sel_hi_n = NAND(preset, preset_hi), sel_hi its inverse
XMN5  sel_hi_n preset    nh  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ stacked pair at twice the inverter's width
XMN6  nh       preset_hi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP5  sel_hi_n preset    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP6  sel_hi_n preset_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN7  sel_hi   sel_hi_n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7  sel_hi   sel_hi_n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sel_lo = NOR(presetb, preset_hi) = preset and not preset_hi, sel_lo_n its inverse
XMN8  sel_lo   presetb   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN9  sel_lo   preset_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP8  sel_lo   presetb   pl  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.47 as=0.47 pd=3.94 ps=3.94   $ stacked pair at twice the inverter's width
XMP9  pl       preset_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.47 as=0.47 pd=3.94 ps=3.94
XMN10 sel_lo_n sel_lo    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP10 sel_lo_n sel_lo    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Preset ladder, 36 units: the lower tap 17 units up (0.850 V at 1.80 V), the
* upper tap 21 units up (1.050 V at 1.80 V)
* -----------------------------------------------------------------------------
* The ladder is gated at both ends, so it draws no current and both taps float
* while preset is low. The pump rule's count limits assume taps 0.2 V apart at
* 1.8 V; as shares of vdd they keep 11.1 % apart at every supply.
XMP2  top    presetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 % of the ladder at 20 uA
XMN2  bottom preset  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XMP2 on-resistance

XRL1  bottom l1     vss sky130_fd_pr__res_high_po w=0.69 l=4.4   $ 2.5 k unit at tt, twice as many as a 5 k ladder's, so both taps fall on unit boundaries
XRL2  l1     l2     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL3  l2     l3     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL4  l3     l4     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL5  l4     l5     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL6  l5     l6     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL7  l6     l7     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL8  l7     l8     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL9  l8     l9     vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL10 l9     l10    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL11 l10    l11    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL12 l11    l12    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL13 l12    l13    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL14 l13    l14    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL15 l14    l15    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL16 l15    l16    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL17 l16    tap_lo vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL18 tap_lo l18    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL19 l18    l19    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL20 l19    l20    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL21 l20    tap_hi vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL22 tap_hi l22    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL23 l22    l23    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL24 l23    l24    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL25 l24    l25    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL26 l25    l26    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL27 l26    l27    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL28 l27    l28    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL29 l28    l29    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL30 l29    l30    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL31 l30    l31    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL32 l31    l32    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL33 l32    l33    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL34 l33    l34    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL35 l34    l35    vss sky130_fd_pr__res_high_po w=0.69 l=4.4
XRL36 l35    top    vss sky130_fd_pr__res_high_po w=0.69 l=4.4

* -----------------------------------------------------------------------------
* Preset switches
* -----------------------------------------------------------------------------
XMN3  vctrl sel_lo   tap_lo vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ under 1 k against the 22 k tap
XMP3  vctrl sel_lo_n tap_lo vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ LVT, conducts at 0.85 V at ss cold
XMN4  vctrl sel_hi   tap_hi vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ as XMN3; weak at 1.05 V, where XMP4 carries
XMP4  vctrl sel_hi_n tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ as XMP3

Cw1   tap_lo vss 5f   $ wire estimate, ladder to switch
Cw3   tap_hi vss 5f   $ wire estimate, ladder to switch
Cw2   vz    vss 10f  $ wire estimate, R to C1 array
.ends lpf
