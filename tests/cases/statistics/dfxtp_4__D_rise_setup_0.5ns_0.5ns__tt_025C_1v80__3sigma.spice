* vicorner statistical corner: sky130_fd_sc_hd__dfxtp_4 at tt_025C_1v80, seed 7 point 4
* A search record for the tests of the statistics gate, written for them in the form of the header of a
* statistical corner file. It holds no netlist, because the tests stand in for its playback.
* cell: sky130_fd_sc_hd__dfxtp_4
* corner: tt_025C_1v80
* seed: 7
* index: 4
* name: none
* dimensions: 2
* z: 1.25 -0.5
* arc: D rise setup
* clock_slew_ns: 0.5
* data_slew_ns: 0.5
* population: 2000
* rank: 3
* value_ps: 196.25
* interval_ps: 190.0 205.5
