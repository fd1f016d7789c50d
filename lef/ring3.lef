VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ring3
  CLASS BLOCK ;
  FOREIGN ring3 ;
  ORIGIN 1.070 0.295 ;
  SIZE 11.440 BY 7.390 ;
  PIN VIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.435 0.615 1.665 0.685 ;
        RECT 4.535 0.615 4.765 0.685 ;
        RECT 7.635 0.615 7.865 0.985 ;
        RECT 1.405 0.685 7.635 0.915 ;
        RECT 7.865 0.685 7.895 0.915 ;
        RECT 1.435 0.915 1.665 0.985 ;
        RECT 4.535 0.915 4.765 0.985 ;
    END
  END VIN
  PIN PH0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.210 1.075 2.440 3.030 ;
        RECT 2.195 3.030 2.455 3.370 ;
        RECT 2.210 3.370 2.440 5.535 ;
    END
  END PH0
  PIN PH1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.310 1.075 5.540 2.630 ;
        RECT 5.295 2.630 5.555 2.970 ;
        RECT 5.310 2.970 5.540 5.535 ;
    END
  END PH1
  PIN PH2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.410 1.075 8.640 2.230 ;
        RECT 8.395 2.230 8.655 2.570 ;
        RECT 8.410 2.570 8.640 5.535 ;
    END
  END PH2
  PIN VDDR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.605 5.070 8.695 6.130 ;
    END
  END VDDR
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.920 -0.170 -0.630 -0.145 ;
        RECT 9.930 -0.170 10.220 -0.145 ;
        RECT -0.945 -0.145 10.245 0.145 ;
        RECT -0.920 0.145 -0.630 6.655 ;
        RECT 9.930 0.145 10.220 6.970 ;
        RECT -0.945 6.655 9.930 6.945 ;
        RECT 10.220 6.655 10.245 6.945 ;
        RECT -0.920 6.945 -0.630 6.970 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -0.860 -0.170 -0.690 -0.085 ;
      RECT 9.990 -0.170 10.160 -0.085 ;
      RECT -0.945 -0.085 10.245 0.085 ;
      RECT -0.860 0.085 -0.690 6.715 ;
      RECT 0.690 0.085 0.860 2.335 ;
      RECT 3.790 0.085 3.960 2.335 ;
      RECT 6.890 0.085 7.060 2.335 ;
      RECT 9.990 0.085 10.160 6.970 ;
      RECT 1.465 0.545 1.635 0.965 ;
      RECT 4.565 0.545 4.735 0.965 ;
      RECT 7.665 0.545 7.835 0.965 ;
      RECT 2.240 1.075 2.410 2.335 ;
      RECT 5.340 1.075 5.510 2.335 ;
      RECT 8.440 1.075 8.610 2.335 ;
      RECT 1.465 2.945 1.635 3.365 ;
      RECT 4.565 2.945 4.735 3.365 ;
      RECT 7.665 2.945 7.835 3.365 ;
      RECT 0.690 3.535 1.315 5.535 ;
      RECT 1.785 3.535 2.410 5.535 ;
      RECT 3.790 3.535 4.415 5.535 ;
      RECT 4.885 3.535 5.510 5.535 ;
      RECT 6.890 3.535 7.515 5.535 ;
      RECT 7.985 3.535 8.610 5.535 ;
      RECT 0.775 5.915 8.525 6.085 ;
      RECT -0.945 6.715 9.990 6.885 ;
      RECT 10.160 6.715 10.245 6.885 ;
      RECT -0.860 6.885 -0.690 6.970 ;
    LAYER met1 ;
      RECT 0.660 1.075 0.890 2.335 ;
      RECT 3.760 1.075 3.990 2.335 ;
      RECT 6.860 1.075 7.090 2.335 ;
      RECT 1.420 2.230 1.680 2.570 ;
      RECT 1.435 2.570 1.665 3.385 ;
      RECT 7.620 2.630 7.880 2.970 ;
      RECT 7.635 2.970 7.865 3.385 ;
      RECT 4.535 3.015 4.765 3.385 ;
      RECT 4.520 3.030 4.535 3.370 ;
      RECT 4.765 3.030 4.780 3.370 ;
      RECT 0.660 3.535 0.890 5.030 ;
      RECT 3.760 3.535 3.990 5.030 ;
      RECT 6.860 3.535 7.090 5.030 ;
      RECT 0.645 5.030 0.905 5.370 ;
      RECT 3.745 5.030 4.005 5.370 ;
      RECT 6.845 5.030 7.105 5.370 ;
      RECT 0.660 5.370 0.890 5.535 ;
      RECT 3.760 5.370 3.990 5.535 ;
      RECT 6.860 5.370 7.090 5.535 ;
      RECT 0.645 5.830 0.905 5.855 ;
      RECT 2.195 5.830 2.455 5.855 ;
      RECT 3.745 5.830 4.005 5.855 ;
      RECT 5.295 5.830 5.555 5.855 ;
      RECT 6.845 5.830 7.105 5.855 ;
      RECT 8.395 5.830 8.655 6.170 ;
      RECT 0.645 5.855 8.395 6.145 ;
      RECT 0.645 6.145 0.905 6.170 ;
      RECT 2.195 6.145 2.455 6.170 ;
      RECT 3.745 6.145 4.005 6.170 ;
      RECT 5.295 6.145 5.555 6.170 ;
      RECT 6.845 6.145 7.105 6.170 ;
    LAYER met2 ;
      RECT 1.380 2.270 8.695 2.530 ;
      RECT 5.255 2.670 7.920 2.930 ;
      RECT 2.155 3.070 4.820 3.330 ;
  END
END ring3

END LIBRARY
