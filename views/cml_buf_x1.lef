VERSION 5.8 ;
MACRO cml_buf_x1
    CLASS BLOCK  ;
    FOREIGN cml_buf_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.2 BY 7.56 ;
    SYMMETRY X Y ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 -0.22 7.2 0.22 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0 7.34 7.2 7.78 ;
        END
    END VDD
    PIN vbias
        DIRECTION INPUT ;
        USE ANALOG ;
        PORT
            LAYER Metal3 ;
                RECT 0 0.74 7.2 0.94 ;
        END
    END vbias
    PIN inp
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.06 1.115 2.26 6.865 ;
        END
    END inp
    PIN inn
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 4.94 1.115 5.14 6.865 ;
        END
    END inn
    PIN outn
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.58 1.115 1.78 6.865 ;
        END
    END outn
    PIN outp
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.42 1.115 5.62 6.865 ;
        END
    END outp
    OBS
        LAYER Metal1 ;
            RECT 0.6 0.69 1.56 0.99 ;
            RECT 0.6 6.57 1.56 6.87 ;
            RECT 0.615 6.575 0.825 7.285 ;
            RECT 0.615 6.995 0.825 7.705 ;
            RECT 1.055 0.735 1.825 0.945 ;
            RECT 1.535 0.735 1.825 0.945 ;
            RECT 2.015 6.615 2.305 6.825 ;
            RECT 2.015 6.615 2.785 6.825 ;
            RECT 2.05 3.675 2.21 4.065 ;
            RECT 2.05 3.675 3.23 3.885 ;
            RECT 2.05 4.065 2.21 6.065 ;
            RECT 2.24 0.09 2.74 0.69 ;
            RECT 2.24 0.14 2.74 0.64 ;
            RECT 2.495 4.095 2.785 4.305 ;
            RECT 2.495 6.56 2.785 6.88 ;
            RECT 2.56 4.065 2.72 6.065 ;
            RECT 2.88 1.155 3.265 1.365 ;
            RECT 2.88 1.18 3.04 3.18 ;
            RECT 2.975 -0.105 3.265 0.105 ;
            RECT 2.975 1.155 3.265 1.365 ;
            RECT 2.975 3.675 3.745 3.885 ;
            RECT 3.07 3.675 3.23 4.065 ;
            RECT 3.07 4.065 3.23 6.065 ;
            RECT 3.455 0.68 3.745 1 ;
            RECT 3.455 0.735 3.745 0.945 ;
            RECT 3.455 3.675 4.225 3.885 ;
            RECT 3.495 2.795 3.705 3.505 ;
            RECT 3.495 3.215 3.705 3.925 ;
            RECT 3.52 1.18 3.68 3.18 ;
            RECT 3.935 -0.105 4.225 0.105 ;
            RECT 3.935 1.155 4.225 1.365 ;
            RECT 3.935 1.155 4.32 1.365 ;
            RECT 3.97 3.675 4.13 4.065 ;
            RECT 3.97 3.675 5.15 3.885 ;
            RECT 3.97 4.065 4.13 6.065 ;
            RECT 4.16 1.18 4.32 3.18 ;
            RECT 4.415 4.095 4.705 4.305 ;
            RECT 4.415 6.56 4.705 6.88 ;
            RECT 4.415 6.615 5.185 6.825 ;
            RECT 4.46 0.09 4.96 0.69 ;
            RECT 4.46 0.14 4.96 0.64 ;
            RECT 4.48 4.065 4.64 6.065 ;
            RECT 4.895 6.615 5.185 6.825 ;
            RECT 4.99 3.675 5.15 4.065 ;
            RECT 4.99 4.065 5.15 6.065 ;
            RECT 5.375 0.735 5.665 0.945 ;
            RECT 5.375 0.735 6.145 0.945 ;
            RECT 5.64 0.69 6.6 0.99 ;
            RECT 5.64 6.57 6.6 6.87 ;
            RECT 6.375 6.575 6.585 7.285 ;
            RECT 6.375 6.995 6.585 7.705 ;
        LAYER Metal2 ;
            RECT 1.58 0.695 1.78 0.985 ;
            RECT 1.58 0.695 1.78 1.405 ;
            RECT 1.58 4.055 1.78 4.345 ;
            RECT 2.06 6.575 2.26 6.865 ;
            RECT 2.54 3.84 2.74 4.56 ;
            RECT 2.54 4.055 2.74 4.345 ;
            RECT 3.02 -0.145 3.22 0.145 ;
            RECT 3.02 -0.145 3.22 0.565 ;
            RECT 3.02 0.275 3.22 0.985 ;
            RECT 3.02 0.695 3.22 1.405 ;
            RECT 3.02 1.115 3.22 1.405 ;
            RECT 3.5 0.48 3.7 1.2 ;
            RECT 3.5 0.695 3.7 0.985 ;
            RECT 3.98 -0.145 4.18 0.145 ;
            RECT 3.98 -0.145 4.18 0.565 ;
            RECT 3.98 0.275 4.18 0.985 ;
            RECT 3.98 0.695 4.18 1.405 ;
            RECT 3.98 1.115 4.18 1.405 ;
            RECT 4.46 3.84 4.66 4.56 ;
            RECT 4.46 4.055 4.66 4.345 ;
            RECT 4.94 6.575 5.14 6.865 ;
            RECT 5.42 0.695 5.62 0.985 ;
            RECT 5.42 0.695 5.62 1.405 ;
            RECT 5.42 4.055 5.62 4.345 ;
        LAYER Metal3 ;
            RECT 1.535 4.1 1.825 4.3 ;
            RECT 1.535 4.1 2.305 4.3 ;
            RECT 2.015 4.1 2.785 4.3 ;
            RECT 2.495 4.1 2.785 4.3 ;
            RECT 3.455 0.74 3.745 0.94 ;
            RECT 4.415 4.1 4.705 4.3 ;
            RECT 4.415 4.1 5.185 4.3 ;
            RECT 4.895 4.1 5.665 4.3 ;
            RECT 5.375 4.1 5.665 4.3 ;
    END
END cml_buf_x1
END LIBRARY

