# ------------------------------------------------------------------------------
# bias.tcl: bias mirror, bootstrap and anti-blooming references
# ------------------------------------------------------------------------------
# Drawn with the rows and passives of col_amp.tcl, which is sourced first.

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

array set size {
    bias.XMref  {5    2   1}
    bias.XMpn   {2.35 2   1}
    bias.XMpd   {5    2   1}
    bias.XMnp   {5    2   1}
    bias.XMnd   {2.5  2   1}
    bias.XMcp   {5    2   1}
    bias.XMcd   {0.6  2.4 1}
    bias.XMdn   {2.35 2   1}
    bias.XMdd   {2    2   1}
    bias.XMbn   {0.6  4   1}
    bias.XMbns  {2    2   1}
    bias.XMbf   {4    2   3}
    bias.XMbfs  {4    2   1}
    bias.XMwbp  {5    0.5 8}
    bias.XMabs  {0.5  16  1}
    bias.XMabr  {0.3  0.6 10}
}

array set passive {
    bias.XCres      36.5
    bias.XCwell1    57.7
    bias.XCwell2    57.7
    bias.XCgate     18.26
    bias.XRwell     {0.5 51 10}
    bias.XRgate     {0.5 51 10}
}

# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------

start_cell bias
set jumped {ibias vbp vbn vbnc vbpc nboot gnd avdd vwell wgate vboot vab}
set x0 [jumper_width $jumped]
# Mirror rows end in dummies, so no mirror device sits at a row's edge. The
# anti-blooming replica, ten units of the pixel's reset device, stands past
# the dummies.
set n_units [concat \
    [dummy_units XMdummy_1 nmos 2.5 2 gnd] \
    [parts bias XMref nmos ibias ibias gnd] \
    [parts bias XMpn  nmos vbp   ibias gnd] \
    [parts bias XMnd  nmos vbn   vbn   gnd] \
    [parts bias XMdn  nmos vbpc  vbn   gnd] \
    [parts bias XMcd  nmos vbnc  vbnc  gnd] \
    [parts bias XMbn  nmos nboot nboot gnd] \
    [dummy_units XMdummy_2 nmos 2.5 2 gnd] \
    [parts bias XMabr nmos vab   vab   gnd]]
set y_next [lindex [mos_row [list [list gnd $n_units]] $x0 0.5] 1]
set p_avdd [concat \
    [dummy_units XMdummy_3 pmos 5 2 avdd] \
    [parts bias XMpd  pmos vbp   vbp   avdd] \
    [parts bias XMnp  pmos vbn   vbp   avdd] \
    [parts bias XMcp  pmos vbnc  vbp   avdd] \
    [parts bias XMdd  pmos vbpc  vbpc  avdd] \
    [parts bias XMbns pmos nboot vbp   avdd] \
    [parts bias XMbfs pmos vboot vbp   avdd] \
    [parts bias XMabs pmos vab   vbp   avdd] \
    [dummy_units XMdummy_4 pmos 5 2 avdd] \
    [parts bias XMwbp pmos vwell wgate avdd]]
set p_boot [parts bias XMbf pmos gnd nboot vboot]
set y_next [lindex [mos_row [list [list avdd $p_avdd] [list vboot $p_boot]] $x0 $y_next] 1]
passive_row {
    {rhigh XRwell avdd vwell}
    {rhigh XRgate avdd wgate}
    {cap XCwell1 vwell gnd}
    {cap XCwell2 vwell gnd}
    {cap XCgate wgate gnd}
    {cap XCres vboot gnd}} $x0 $y_next
finish_cell {ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd} $jumped
