# ----------------------------------------------------------------------------
# kit.lef  Sizes of the kit's tap and fill, for the datasheet tests
# ----------------------------------------------------------------------------

MACRO sky130_fd_sc_hd__fill_1
  CLASS CORE SPACER ;
  SIZE 0.460 BY 2.720 ;
END sky130_fd_sc_hd__fill_1

MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  SIZE 0.460 BY 2.720 ;
END sky130_fd_sc_hd__tapvpwrvgnd_1

END LIBRARY
