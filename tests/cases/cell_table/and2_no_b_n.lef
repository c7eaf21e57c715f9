VERSION 5.7 ;
MACRO prism_dr_and2_1
  CLASS CORE ;
  SIZE 3.220 BY 5.440 ;
  PIN A
  END A
  PIN A_N
  END A_N
  PIN B
  END B
  PIN VGND
  END VGND
  PIN VNB
  END VNB
  PIN VPB
  END VPB
  PIN VPWR
  END VPWR
  PIN Y
  END Y
  PIN Y_N
  END Y_N
END prism_dr_and2_1
END LIBRARY
