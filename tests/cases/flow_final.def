VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN scull_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 60000 ) ;
COMPONENTS 7 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 5520 5440 ) N ;
    - FILLER_0_16 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 12880 5440 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5520 8160 ) FS ;
    - _20_ sky130_fd_sc_hd__and3_2 + PLACED ( 20240 16320 ) N ;
    - _35_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 24380 16320 ) FS ;
    - clkbuf_0_CLK sky130_fd_sc_hd__clkbuf_8 + SOURCE TIMING + PLACED ( 30360 21760 ) N ;
    - output8 sky130_fd_sc_hd__buf_2 + SOURCE TIMING + PLACED ( 46920 27200 ) N ;
END COMPONENTS
END DESIGN
