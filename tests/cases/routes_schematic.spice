* thabu
* copied from cells/thabu.spice with its wire-load C cards, which the reader must pass over
.subckt thabu vdd vss inp inn out iref en fast boost
Xbias vdd vss iref vbc bank stack thabu_bias
Xinput vdd vss iref inp inn first mirror thabu_input
Xoutput vdd vss iref vbc first stage thabu_output
Xmiller first stage rmid tap vss thabu_miller
Xswitch vdd vss en fast boost iref bank stack first mirror rmid tap stage out thabu_switch

* WIRE LOADS
* Routes between blocks at about 0.1 fF/um, until the top cell is drawn. The wiring inside
* every block comes from its extraction.
Cw_vbp iref vdd 10f
Cw_vbc vbc vdd 5f
Cw_first first vss 10f
Cw_mirror mirror vss 5f
Cw_stage stage vss 10f
Cw_out out vss 30f
Cw_rmid rmid vss 5f
Cw_tap tap vss 5f
.ends thabu
