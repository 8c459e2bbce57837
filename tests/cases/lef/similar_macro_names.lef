MACRO sky130_fd_sc_hd__nand2_12
  SIZE 9.000 BY 2.720 ;
END sky130_fd_sc_hd__nand2_12
MACRO sky130_fd_sc_hd__nand2_1
  SIZE 1.380 BY 2.720 ;
END sky130_fd_sc_hd__nand2_1
