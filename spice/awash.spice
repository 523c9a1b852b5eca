* AWASH sample-and-hold with its test-mode sequencer, the cell behind xschem/awash.sym

.subckt awash vinp vinn phi_s phi1 phi2 test_en path_sel rst_n test_ready ibias oap oan obp obn vcm vdd vss
xsequencer phi_s rst_n test_en path_sel phi1 run_s run1 run2 force1 force2 test_ready vdd vss
+ awash_sequencer_cosim
xsh vinp vinn phi_s phi1 phi2 run_s run1 run2 force1 force2 ibias oap oan obp obn vcm vdd vss awash_sh
.ends awash
