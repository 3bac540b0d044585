VERSION 5.8 ;
DESIGN plumwell_sequencer ;
COMPONENTS 6 ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 460 0 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 920 0 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 2000 0 ) N ;
    - g_wake\[0\].u_delay sky130_fd_sc_hd__buf_4 + PLACED ( 3000 0 ) N ;
    - _2_ sky130_fd_sc_hd__nand2_1 + PLACED ( 4000 0 ) N ;
END COMPONENTS
END DESIGN
