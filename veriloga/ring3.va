// ring3 behavioural model, written by python -m sesringsizer veriloga from runs/tuning_ring3.csv and runs/push_ring3.csv
// figures of the extracted ring3, run 2026-12-22 18:08 UTC at commit 5534b34, SIGNOFF PASS
// corner: 0 tt, 1 ss, 2 ff
`include "disciplines.vams"
`include "constants.vams"

module ring3(VIN, PH0, PH1, PH2, VDDR, VSS);
    inout VIN, PH0, PH1, PH2, VDDR, VSS;
    electrical VIN, PH0, PH1, PH2, VDDR, VSS;

    parameter integer corner = 0 from [0:2];
    parameter real rout = 100 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real fmin = 1e6 from (0:inf);

    real vin, vdd, x, u, f_nom, dfdvdd, freq, idd, high, low, phase, shape;

    analog begin
        vin = V(VIN, VSS);
        vdd = V(VDDR, VSS);

        // tt: frequency in Hz, a cubic spline through the tune bench's points; current in A and
        // levels in V, linear between them
        if (corner == 0) begin
            if (vin < 0.695) begin
                x = vin - 0.695;
                f_nom = 326265000 + x * (1.69130357e+09 + x * (0 + x * 0));
                idd = 1.75329e-05 + x * 0;
                high = 1.17649 + x * 0;
                low = 0.201839 + x * 0;
            end
            else if (vin < 0.745) begin
                x = vin - 0.695;
                f_nom = 326265000 + x * (1.69130357e+09 + x * (2.65229286e+09 + x * -4.23128571e+09));
                idd = 1.75329e-05 + x * 0.00014872;
                high = 1.17649 + x * -0.164;
                low = 0.201839 + x * -1.09442;
            end
            else if (vin < 0.795) begin
                x = vin - 0.745;
                f_nom = 416932000 + x * (1.92479821e+09 + x * (2.0176e+09 + x * -4.23128571e+09));
                idd = 2.49689e-05 + x * 0.000162646;
                high = 1.16829 + x * -0.2952;
                low = 0.147118 + x * -0.502;
            end
            else if (vin < 0.845) begin
                x = vin - 0.795;
                f_nom = 517687000 + x * (2.09482357e+09 + x * (1.38290714e+09 + x * -6.21157143e+09));
                idd = 3.31012e-05 + x * 0.000174436;
                high = 1.15353 + x * -0.4158;
                low = 0.122018 + x * -0.2616;
            end
            else if (vin < 0.895) begin
                x = vin - 0.845;
                f_nom = 625109000 + x * (2.1865275e+09 + x * (451171429 + x * -4.41842857e+09));
                idd = 4.1823e-05 + x * 0.00018481;
                high = 1.13274 + x * -0.512;
                low = 0.108938 + x * -0.17154;
            end
            else if (vin < 0.945) begin
                x = vin - 0.895;
                f_nom = 735011000 + x * (2.19850643e+09 + x * (-211592857 + x * -3.03471429e+09));
                idd = 5.10635e-05 + x * 0.000193392;
                high = 1.10714 + x * -0.5696;
                low = 0.100361 + x * -0.139188;
            end
            else if (vin < 0.995) begin
                x = vin - 0.945;
                f_nom = 844028000 + x * (2.15458679e+09 + x * (-666800000 + x * -3.03471429e+09));
                idd = 6.07331e-05 + x * 0.000200248;
                high = 1.07866 + x * -0.6846;
                low = 0.0934016 + x * -0.12455;
            end
            else if (vin >= 0.995) begin
                x = vin - 0.995;
                f_nom = 949711000 + x * (2.06514643e+09 + x * (0 + x * 0));
                idd = 7.07455e-05 + x * 0;
                high = 1.04443 + x * 0;
                low = 0.0871741 + x * 0;
            end
            u = min(max(vin, 0.695), 0.995) - 0.845;
            dfdvdd = -141414000 + u * (-366176400 + u * 3.59926489e+09);
        end

        // ss: frequency in Hz, a cubic spline through the tune bench's points; current in A and
        // levels in V, linear between them
        else if (corner == 1) begin
            if (vin < 0.695) begin
                x = vin - 0.695;
                f_nom = 282352000 + x * (1.38832226e+09 + x * (0 + x * 0));
                idd = 1.56439e-05 + x * 0;
                high = 1.17484 + x * 0;
                low = 0.193977 + x * 0;
            end
            else if (vin < 0.745) begin
                x = vin - 0.695;
                f_nom = 282352000 + x * (1.38832226e+09 + x * (1.89633214e+09 + x * -3.51154762e+09));
                idd = 1.56439e-05 + x * 0.000119006;
                high = 1.17484 + x * -0.1876;
                low = 0.193977 + x * -0.86754;
            end
            else if (vin < 0.795) begin
                x = vin - 0.745;
                f_nom = 356070000 + x * (1.55161887e+09 + x * (1.3696e+09 + x * -3.51154762e+09));
                idd = 2.15942e-05 + x * 0.000128538;
                high = 1.16546 + x * -0.3024;
                low = 0.1506 + x * -0.41656;
            end
            else if (vin < 0.845) begin
                x = vin - 0.795;
                f_nom = 436636000 + x * (1.66224226e+09 + x * (842867857 + x * -4.1942619e+09));
                idd = 2.80211e-05 + x * 0.000136812;
                high = 1.15034 + x * -0.404;
                low = 0.129772 + x * -0.22996;
            end
            else if (vin < 0.895) begin
                x = vin - 0.845;
                f_nom = 521331000 + x * (1.71507208e+09 + x * (213728571 + x * -3.22340476e+09));
                idd = 3.48617e-05 + x * 0.000143994;
                high = 1.13014 + x * -0.483;
                low = 0.118274 + x * -0.15586;
            end
            else if (vin < 0.945) begin
                x = vin - 0.895;
                f_nom = 607216000 + x * (1.7122694e+09 + x * (-269782143 + x * -1.64011905e+09));
                idd = 4.20614e-05 + x * 0.000149926;
                high = 1.10599 + x * -0.5416;
                low = 0.110481 + x * -0.128;
            end
            else if (vin < 0.995) begin
                x = vin - 0.945;
                f_nom = 691950000 + x * (1.6729903e+09 + x * (-515800000 + x * -1.64011905e+09));
                idd = 4.95577e-05 + x * 0.000154718;
                high = 1.07891 + x * -0.6422;
                low = 0.104081 + x * -0.11448;
            end
            else if (vin >= 0.995) begin
                x = vin - 0.995;
                f_nom = 774105000 + x * (1.6091094e+09 + x * (0 + x * 0));
                idd = 5.72936e-05 + x * 0;
                high = 1.0468 + x * 0;
                low = 0.098357 + x * 0;
            end
            u = min(max(vin, 0.695), 0.995) - 0.845;
            dfdvdd = -120460000 + u * (-286415000 + u * 2.84656222e+09);
        end

        // ff: frequency in Hz, a cubic spline through the tune bench's points; current in A and
        // levels in V, linear between them
        else if (corner == 2) begin
            if (vin < 0.695) begin
                x = vin - 0.695;
                f_nom = 373361000 + x * (2.23599143e+09 + x * (0 + x * 0));
                idd = 1.92757e-05 + x * 0;
                high = 1.18033 + x * 0;
                low = 0.201146 + x * 0;
            end
            else if (vin < 0.745) begin
                x = vin - 0.695;
                f_nom = 373361000 + x * (2.23599143e+09 + x * (3.91525714e+09 + x * -5.99771429e+09));
                idd = 1.92757e-05 + x * 0.000195908;
                high = 1.18033 + x * -0.1452;
                low = 0.201146 + x * -1.34962;
            end
            else if (vin < 0.795) begin
                x = vin - 0.745;
                f_nom = 494199000 + x * (2.58253429e+09 + x * (3.0156e+09 + x * -5.99771429e+09));
                idd = 2.90711e-05 + x * 0.000218812;
                high = 1.17307 + x * -0.294;
                low = 0.133665 + x * -0.5853;
            end
            else if (vin < 0.845) begin
                x = vin - 0.795;
                f_nom = 630115000 + x * (2.83911143e+09 + x * (2.11594286e+09 + x * -6.72342857e+09));
                idd = 4.00117e-05 + x * 0.000236482;
                high = 1.15837 + x * -0.445;
                low = 0.1044 + x * -0.27495;
            end
            else if (vin < 0.895) begin
                x = vin - 0.845;
                f_nom = 776520000 + x * (3.00028e+09 + x * (1.10742857e+09 + x * -1.01965714e+10));
                idd = 5.18358e-05 + x * 0.000251908;
                high = 1.13612 + x * -0.5638;
                low = 0.0906525 + x * -0.165284;
            end
            else if (vin < 0.945) begin
                x = vin - 0.895;
                f_nom = 928028000 + x * (3.03454857e+09 + x * (-422057143 + x * -4.40228571e+09));
                idd = 6.44312e-05 + x * 0.000263978;
                high = 1.10793 + x * -0.6156;
                low = 0.0823883 + x * -0.137172;
            end
            else if (vin < 0.995) begin
                x = vin - 0.945;
                f_nom = 1.07815e+09 + x * (2.95932571e+09 + x * (-1.0824e+09 + x * -4.40228571e+09));
                idd = 7.76301e-05 + x * 0.000273028;
                high = 1.07715 + x * -0.748;
                low = 0.0755297 + x * -0.13173;
            end
            else if (vin >= 0.995) begin
                x = vin - 0.995;
                f_nom = 1.22286e+09 + x * (2.81806857e+09 + x * (0 + x * 0));
                idd = 9.12815e-05 + x * 0;
                high = 1.03975 + x * 0;
                low = 0.0689432 + x * 0;
            end
            u = min(max(vin, 0.695), 0.995) - 0.845;
            dfdvdd = -184476000 + u * (-523618067 + u * 4.79878711e+09);
        end

        // the ring runs at the tuning curve's frequency, moved by the supply's step from 1.2 V
        freq = max(f_nom + dfdvdd * (vdd - 1.2), fmin);
        phase = idt(freq, 0);
        high = high + vdd - 1.2;

        // each stage inverts and adds a sixth of a period, so PHn lags PH0 by 2n/3 of a period
        shape = 0.5 / tanh(sharpness);
        I(PH0, VSS) <+ (V(PH0, VSS) - low - (high - low) * (0.5 + shape * tanh(sharpness * sin(`M_TWO_PI * phase)))) / rout;
        I(PH1, VSS) <+ (V(PH1, VSS) - low - (high - low) * (0.5 + shape * tanh(sharpness * sin(`M_TWO_PI * (phase - 2.0 / 3.0))))) / rout;
        I(PH2, VSS) <+ (V(PH2, VSS) - low - (high - low) * (0.5 + shape * tanh(sharpness * sin(`M_TWO_PI * (phase - 4.0 / 3.0))))) / rout;

        // supply current scales with the frequency
        I(VDDR, VSS) <+ idd * freq / max(f_nom, fmin);
    end
endmodule
