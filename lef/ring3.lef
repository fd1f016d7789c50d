VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring3
  CLASS BLOCK ;
  FOREIGN ring3 ;
  ORIGIN 1.100 0.295 ;
  SIZE 11.860 BY 7.390 ;
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.495 0.615 1.725 0.685 ;
        RECT 4.715 0.615 4.945 0.685 ;
        RECT 7.935 0.615 8.165 0.985 ;
        RECT 1.465 0.685 7.935 0.915 ;
        RECT 8.165 0.685 8.195 0.915 ;
        RECT 1.495 0.915 1.725 0.985 ;
        RECT 4.715 0.915 4.945 0.985 ;
    END
  END VIN
  PIN PH0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.300 1.075 2.530 3.030 ;
        RECT 2.285 3.030 2.545 3.370 ;
        RECT 2.300 3.370 2.530 5.535 ;
    END
  END PH0
  PIN PH1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.520 1.075 5.750 2.630 ;
        RECT 5.505 2.630 5.765 2.970 ;
        RECT 5.520 2.970 5.750 5.535 ;
    END
  END PH1
  PIN PH2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.740 1.075 8.970 2.230 ;
        RECT 8.725 2.230 8.985 2.570 ;
        RECT 8.740 2.570 8.970 5.535 ;
    END
  END PH2
  PIN VDDR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.635 5.070 9.025 6.130 ;
    END
  END VDDR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.950 -0.170 -0.660 -0.145 ;
        RECT 10.320 -0.170 10.610 -0.145 ;
        RECT -0.975 -0.145 10.635 0.145 ;
        RECT -0.950 0.145 -0.660 6.655 ;
        RECT 10.320 0.145 10.610 6.970 ;
        RECT -0.975 6.655 10.320 6.945 ;
        RECT 10.610 6.655 10.635 6.945 ;
        RECT -0.950 6.945 -0.660 6.970 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.890 -0.170 -0.720 -0.085 ;
      RECT 10.380 -0.170 10.550 -0.085 ;
      RECT -0.975 -0.085 10.635 0.085 ;
      RECT -0.890 0.085 -0.720 6.715 ;
      RECT 0.720 0.085 0.890 2.335 ;
      RECT 3.940 0.085 4.110 2.335 ;
      RECT 7.160 0.085 7.330 2.335 ;
      RECT 10.380 0.085 10.550 6.970 ;
      RECT 1.525 0.545 1.695 0.965 ;
      RECT 4.745 0.545 4.915 0.965 ;
      RECT 7.965 0.545 8.135 0.965 ;
      RECT 2.330 1.075 2.500 2.335 ;
      RECT 5.550 1.075 5.720 2.335 ;
      RECT 8.770 1.075 8.940 2.335 ;
      RECT 1.525 2.945 1.695 3.365 ;
      RECT 4.745 2.945 4.915 3.365 ;
      RECT 7.965 2.945 8.135 3.365 ;
      RECT 0.720 3.535 1.380 5.535 ;
      RECT 1.840 3.535 2.500 5.535 ;
      RECT 3.940 3.535 4.600 5.535 ;
      RECT 5.060 3.535 5.720 5.535 ;
      RECT 7.160 3.535 7.820 5.535 ;
      RECT 8.280 3.535 8.940 5.535 ;
      RECT 0.805 5.915 8.855 6.085 ;
      RECT -0.975 6.715 10.380 6.885 ;
      RECT 10.550 6.715 10.635 6.885 ;
      RECT -0.890 6.885 -0.720 6.970 ;
    LAYER met1 ;
      RECT 0.690 1.075 0.920 2.335 ;
      RECT 3.910 1.075 4.140 2.335 ;
      RECT 7.130 1.075 7.360 2.335 ;
      RECT 1.480 2.230 1.740 2.570 ;
      RECT 1.495 2.570 1.725 3.385 ;
      RECT 7.920 2.630 8.180 2.970 ;
      RECT 7.935 2.970 8.165 3.385 ;
      RECT 4.715 3.015 4.945 3.385 ;
      RECT 4.700 3.030 4.715 3.370 ;
      RECT 4.945 3.030 4.960 3.370 ;
      RECT 0.690 3.535 0.920 5.030 ;
      RECT 3.910 3.535 4.140 5.030 ;
      RECT 7.130 3.535 7.360 5.030 ;
      RECT 0.675 5.030 0.935 5.370 ;
      RECT 3.895 5.030 4.155 5.370 ;
      RECT 7.115 5.030 7.375 5.370 ;
      RECT 0.690 5.370 0.920 5.535 ;
      RECT 3.910 5.370 4.140 5.535 ;
      RECT 7.130 5.370 7.360 5.535 ;
      RECT 0.675 5.830 0.935 5.855 ;
      RECT 2.285 5.830 2.545 5.855 ;
      RECT 3.895 5.830 4.155 5.855 ;
      RECT 5.505 5.830 5.765 5.855 ;
      RECT 7.115 5.830 7.375 5.855 ;
      RECT 8.725 5.830 8.985 6.170 ;
      RECT 0.675 5.855 8.725 6.145 ;
      RECT 0.675 6.145 0.935 6.170 ;
      RECT 2.285 6.145 2.545 6.170 ;
      RECT 3.895 6.145 4.155 6.170 ;
      RECT 5.505 6.145 5.765 6.170 ;
      RECT 7.115 6.145 7.375 6.170 ;
    LAYER met2 ;
      RECT 1.440 2.270 9.025 2.530 ;
      RECT 5.465 2.670 8.220 2.930 ;
      RECT 2.245 3.070 5.000 3.330 ;
  END
END ring3

END LIBRARY
