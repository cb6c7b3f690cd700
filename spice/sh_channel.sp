* ------------------------------------------------------------------------------
* sh_channel.sp: one sample-and-hold channel
* ------------------------------------------------------------------------------

.subckt sh_channel col phase out clk vboot vbp vbn vddl avdd gnd

Xshift  phase clk clkb rail vddl avdd gnd       level_shifter
Xswitch col cs clk clkb vboot rail gnd          boot_switch

* sampling capacitor, 1 pF: kT/C share of the noise budget
Xcs     cs gnd cap_cmim w=25.82u l=25.82u

Xbuffer cs out vbp vbn avdd gnd                 sh_buffer

.ends sh_channel
