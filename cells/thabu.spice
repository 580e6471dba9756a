* thabu
.subckt thabu vdd vss inp inn out iref en fast boost
Xbias vdd vss iref vbc bank stack thabu_bias
Xinput vdd vss iref inp inn first mirror thabu_input
Xoutput vdd vss iref vbc first stage thabu_output
Xmiller first stage rmid tap vss thabu_miller
Xswitch vdd vss en fast boost iref bank stack first mirror rmid tap stage out thabu_switch
.ends thabu
