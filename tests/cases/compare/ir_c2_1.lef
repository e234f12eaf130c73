# A test input of tests/test_compare_bench.py: the pins of ir_c2_1 (its description's, with
# their directions and uses) in a LEF MACRO, so that the bench can time the cell's schematic
# netlist given with --netlist. The SIZE is a placeholder for the bench's area reader, not the
# cell's area.
VERSION 5.7 ;
MACRO ir_c2_1
  CLASS CORE ;
  SIZE 1.000 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END ir_c2_1
END LIBRARY
