* =============================================================================
* lpf.spice : second-order loop filter with preset ladder
* =============================================================================
.subckt lpf vdd vss vctrl preset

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
XMN1  presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1  presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* -----------------------------------------------------------------------------
* Preset ladder, 8 of 17 units below the tap (0.847 V at 1.80 V)
* -----------------------------------------------------------------------------
* The ladder is gated at both ends, so it draws no current and the tap floats
* while preset is low.
XMP2  top    presetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 % of the ladder at 21 uA
XMN2  bottom preset  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches XMP2 on-resistance

XRL1  bottom l1     vss sky130_fd_pr__res_high_po w=0.69 l=9.49    $ 5 k unit
XRL2  l1     l2     vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL3  l2     l3     vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL4  l3     l4     vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL5  l4     l5     vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL6  l5     l6     vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL7  l6     l7     vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL8  l7     tap    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL9  tap    l9     vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL10 l9     l10    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL11 l10    l11    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL12 l11    l12    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL13 l12    l13    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL14 l13    l14    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL15 l14    l15    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL16 l15    l16    vss sky130_fd_pr__res_high_po w=0.69 l=9.49
XRL17 l16    top    vss sky130_fd_pr__res_high_po w=0.69 l=9.49

* -----------------------------------------------------------------------------
* Preset switch
* -----------------------------------------------------------------------------
XMN3  vctrl preset  tap vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ under 1 k against the 21 k tap
XMP3  vctrl presetb tap vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ LVT, conducts at 0.85 V at ss cold

Cw1   tap   vss 5f   $ wire estimate, ladder to switch
Cw2   vz    vss 10f  $ wire estimate, R to C1 array
.ends lpf
