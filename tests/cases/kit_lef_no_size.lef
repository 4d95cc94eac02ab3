VERSION 5.7 ;

MACRO sized_pad
    CLASS PAD INPUT ;
    ORIGIN 0 0 ;
    SIZE 80.000 BY 180.000 ;
END sized_pad

MACRO unsized_pad
    CLASS PAD INPUT ;
    ORIGIN 0 0 ;
END unsized_pad

END LIBRARY
