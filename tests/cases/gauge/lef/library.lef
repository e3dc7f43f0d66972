# Library statements of LEF 5.8 ahead of one small cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  POWER MILLIWATTS 1 ;
  CURRENT MILLIAMPS 1 ;
  VOLTAGE VOLTS 1 ;
  DATABASE MICRONS 1000 ;
  FREQUENCY MEGAHERTZ 1 ;
END UNITS

MANUFACTURINGGRID 0.005 ;
USEMINSPACING OBS OFF ;
CLEARANCEMEASURE EUCLIDEAN ;
FIXEDMASK ;

PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
  MACRO cellKind STRING "plain" ;
  PIN pinWeight INTEGER RANGE 0 10 ;
END PROPERTYDEFINITIONS

LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 0.34 ;
  WIDTH 0.17 ;        # li.1
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.17 ;
  PROPERTY LEF58_TYPE "
    TYPE ROUTING ; # not a comment inside the string
  " ;
  ANTENNADIFFSIDEAREARATIO PWL ( ( 0 75 ) ( 0.0125 75 ) ) ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.17 ;
  ENCLOSURE ABOVE 0.03 0.06 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.34 ;
  WIDTH 0.14 ;
  ACCURRENTDENSITY RMS
    FREQUENCY 1 10 ;
    TABLEENTRIES 6.1 5.0 ;
END met1

MAXVIASTACK 4 RANGE li1 met1 ;

VIA L1M1_PR DEFAULT
  LAYER li1 ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
  LAYER met1 ;
    RECT -0.145 -0.115 0.145 0.115 ;
END L1M1_PR

VIARULE L1M1_PR GENERATE
  LAYER li1 ;
    ENCLOSURE 0 0 ;
  LAYER met1 ;
    ENCLOSURE 0.06 0.03 ;
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
    SPACING 0.36 BY 0.36 ;
END L1M1_PR

NONDEFAULTRULE wide_clock
  HARDSPACING ;
  LAYER met1
    WIDTH 0.28 ;
    SPACING 0.28 ;
  END met1
  VIA wide_via
    LAYER mcon ;
      RECT -0.085 -0.085 0.085 0.085 ;
  END wide_via
  USEVIA L1M1_PR ;
  MINCUTS mcon 2 ;
END wide_clock

SITE ag12t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 4.08 ;
END ag12t_site

MACRO case_tap
  CLASS CORE WELLTAP ;
  FOREIGN case_tap 0 0 N ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 4.08 ;
  SYMMETRY X Y ;
  SITE ag12t_site ;
  PROPERTY cellKind "plain" ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PROPERTY pinWeight 3 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNADIFFAREA 0.1 LAYER met1 ;
    ANTENNAMAXAREACAR 10 LAYER met1 ;
    PORT
      CLASS CORE ;
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
END case_tap

BEGINEXT "tag"
  anything ; at all
ENDEXT

END LIBRARY
