# jig-orbit test values
# The RESISTANCE, CAPACITANCE and EDGECAPACITANCE values below are test inputs
# chosen for this project, not figures of the ASAP7 kit, whose technology LEF
# gives none of them. WIDTH, SPACING and PITCH follow the kit's M2 and M3.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER LEF58_PITCH STRING ;
END PROPERTYDEFINITIONS

LAYER V1
  TYPE CUT ;
  SPACING 0.018 ;
  WIDTH 0.018 ;
END V1

# 0.8 ohm/sq over 0.018 um is 44.4 ohm/um
# 0.0011 pF/um2 times 0.018 um is 0.0198 fF/um to ground
# 0.00005 pF/um is 0.05 fF/um to each neighbour
LAYER M2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.018 ; # min width
  SPACING 0.018 ; # min spacing
  PITCH 0.045 0.036 ;
  PROPERTY LEF58_PITCH "
  PITCH 0.036 FIRSTLASTPITCH 0.045
    ;
  " ;
  RESISTANCE RPERSQ 0.8 ;
  CAPACITANCE CPERSQDIST 0.0011 ;
  EDGECAPACITANCE 0.00005 ;
END M2

LAYER V2
  TYPE CUT ;
  SPACING 0.018 ;
  WIDTH 0.018 ;
END V2

# 0.7 ohm/sq over 0.018 um is 38.9 ohm/um
# 0.0010 pF/um2 times 0.018 um is 0.018 fF/um to ground
# 0.000045 pF/um is 0.045 fF/um to each neighbour
LAYER M3
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.036 ;
  WIDTH 0.018 ; # min width
  SPACING 0.018 ; # min spacing
  RESISTANCE RPERSQ 0.7 ;
  CAPACITANCE CPERSQDIST 0.0010 ;
  EDGECAPACITANCE 0.000045 ;
END M3

VIA VIA23 Default
  LAYER M2 ;
    RECT -0.014 -0.009 0.014 0.009 ;
  LAYER M3 ;
    RECT -0.009 -0.014 0.009 0.014 ;
  LAYER V2 ;
    RECT -0.009 -0.009 0.009 0.009 ;
END VIA23

END LIBRARY
