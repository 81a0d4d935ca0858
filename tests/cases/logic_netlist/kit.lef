# pins of the kit cells in the test, with made-up shapes
VERSION 5.8 ;

MACRO sg13g2_dfrbpq_1
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN Q
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_dfrbpq_1

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_inv_1

MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN X
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_buf_1

MACRO sg13g2_buf_4
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN X
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_buf_4

MACRO sg13g2_tielo
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN L_LO
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_tielo

MACRO sg13g2_decap_4
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_decap_4

MACRO sg13g2_fill_1
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_fill_1

MACRO sg13g2_fill_2
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.1 0.1 ;
    END
  END VSS
END sg13g2_fill_2

END LIBRARY
