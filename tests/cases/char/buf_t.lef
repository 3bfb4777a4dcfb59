VERSION 5.7 ;
MACRO buf_t
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
  PIN I
    DIRECTION INPUT ;
  END I
  PIN Z
    DIRECTION OUTPUT ;
  END Z
  PIN NW
    DIRECTION INOUT ;
  END NW
  PIN PW
    DIRECTION INOUT ;
  END PW
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END buf_t
END LIBRARY
