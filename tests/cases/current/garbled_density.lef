# Test LEF: a Metal2 density that is not a number

VERSION 5.7 ;
BUSBITCHARS "[]" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER Cont
  TYPE CUT ;
END Cont

LAYER Metal1
  TYPE ROUTING ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.18 0.18
  WIDTH 0.30 0.18 0.22 ;
  DCCURRENTDENSITY AVERAGE 1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ; # mA a cut
END Via1

LAYER Metal2
  TYPE ROUTING ;
  # DCCURRENTDENSITY AVERAGE 9 ;
  DCCURRENTDENSITY AVERAGE 2mA ;
END Metal2

LAYER Via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal3

LAYER Via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via3

LAYER Metal4
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal4

LAYER Via4
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.4 ;
END Via4

LAYER Metal5
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal5

LAYER TopVia1
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 1.4 ;
END TopVia1

LAYER TopMetal1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 15 ;
END TopMetal1

VIA Via1_test DEFAULT
  LAYER Metal1 ;
    RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via1_test

VIARULE Via2_rule GENERATE
  LAYER Metal2 ;
    ENCLOSURE 0.05 0.005 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
END Via2_rule

END LIBRARY
