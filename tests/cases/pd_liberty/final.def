VERSION 5.8 ;
DESIGN blk ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 7 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 5060 5440 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 5520 5440 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5980 5440 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 6440 5440 ) N ;
    - _2_ sky130_fd_sc_hd__inv_1 + PLACED ( 7360 5440 ) N ;
    - Q\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 8280 5440 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + SOURCE TIMING + PLACED ( 9200 5440 ) FS ;
END COMPONENTS
END DESIGN
