// ring3 behavioural model, written by python -m sesringsizer veriloga from runs/tuning_ring3.csv and runs/push_ring3.csv
// figures of the extracted ring3, run 2026-12-24 22:33 UTC at commit 570350f, SIGNOFF PASS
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
                f_nom = 324679000 + x * (1.7251369e+09 + x * (0 + x * 0));
                idd = 1.80573e-05 + x * 0;
                high = 1.17683 + x * 0;
                low = 0.182054 + x * 0;
            end
            else if (vin < 0.745) begin
                x = vin - 0.695;
                f_nom = 324679000 + x * (1.7251369e+09 + x * (2.84579286e+09 + x * -5.34661905e+09));
                idd = 1.80573e-05 + x * 0.000152474;
                high = 1.17683 + x * -0.1928;
                low = 0.182054 + x * -0.96908;
            end
            else if (vin < 0.795) begin
                x = vin - 0.745;
                f_nom = 417382000 + x * (1.96961655e+09 + x * (2.0438e+09 + x * -5.34661905e+09));
                idd = 2.5681e-05 + x * 0.000166434;
                high = 1.16719 + x * -0.334;
                low = 0.1336 + x * -0.4412;
            end
            else if (vin < 0.845) begin
                x = vin - 0.795;
                f_nom = 520304000 + x * (2.1338969e+09 + x * (1.24180714e+09 + x * -4.40290476e+09));
                idd = 3.40027e-05 + x * 0.000178616;
                high = 1.15049 + x * -0.4574;
                low = 0.11154 + x * -0.236592;
            end
            else if (vin < 0.895) begin
                x = vin - 0.845;
                f_nom = 629553000 + x * (2.22505583e+09 + x * (581371429 + x * -6.0257619e+09));
                idd = 4.29335e-05 + x * 0.000189274;
                high = 1.12762 + x * -0.549;
                low = 0.0997104 + x * -0.161622;
            end
            else if (vin < 0.945) begin
                x = vin - 0.895;
                f_nom = 741506000 + x * (2.23799976e+09 + x * (-322492857 + x * -2.06204762e+09));
                idd = 5.23972e-05 + x * 0.000197864;
                high = 1.10017 + x * -0.619;
                low = 0.0916293 + x * -0.136492;
            end
            else if (vin < 0.995) begin
                x = vin - 0.945;
                f_nom = 852342000 + x * (2.19028512e+09 + x * (-631800000 + x * -2.06204762e+09));
                idd = 6.22904e-05 + x * 0.000204786;
                high = 1.06922 + x * -0.7612;
                low = 0.0848047 + x * -0.127626;
            end
            else if (vin >= 0.995) begin
                x = vin - 0.995;
                f_nom = 960019000 + x * (2.11163976e+09 + x * (0 + x * 0));
                idd = 7.25297e-05 + x * 0;
                high = 1.03116 + x * 0;
                low = 0.0784234 + x * 0;
            end
            u = min(max(vin, 0.695), 0.995) - 0.845;
            dfdvdd = -146689000 + u * (-396710333 + u * 3.31873556e+09);
        end

        // ss: frequency in Hz, a cubic spline through the tune bench's points; current in A and
        // levels in V, linear between them
        else if (corner == 1) begin
            if (vin < 0.695) begin
                x = vin - 0.695;
                f_nom = 281122000 + x * (1.41883595e+09 + x * (0 + x * 0));
                idd = 1.60786e-05 + x * 0;
                high = 1.17486 + x * 0;
                low = 0.176819 + x * 0;
            end
            else if (vin < 0.745) begin
                x = vin - 0.695;
                f_nom = 281122000 + x * (1.41883595e+09 + x * (1.97722143e+09 + x * -4.06280952e+09));
                idd = 1.60786e-05 + x * 0.000121992;
                high = 1.17486 + x * -0.217;
                low = 0.176819 + x * -0.77162;
            end
            else if (vin < 0.795) begin
                x = vin - 0.745;
                f_nom = 356499000 + x * (1.58608702e+09 + x * (1.3678e+09 + x * -4.06280952e+09));
                idd = 2.21782e-05 + x * 0.00013174;
                high = 1.16401 + x * -0.3376;
                low = 0.138238 + x * -0.37234;
            end
            else if (vin < 0.845) begin
                x = vin - 0.795;
                f_nom = 438715000 + x * (1.69239595e+09 + x * (758378571 + x * -3.45395238e+09));
                idd = 2.87652e-05 + x * 0.000140238;
                high = 1.14713 + x * -0.4418;
                low = 0.119621 + x * -0.212;
            end
            else if (vin < 0.895) begin
                x = vin - 0.845;
                f_nom = 524799000 + x * (1.74232917e+09 + x * (240285714 + x * -3.51338095e+09));
                idd = 3.57771e-05 + x * 0.000147542;
                high = 1.12504 + x * -0.5182;
                low = 0.109021 + x * -0.14866;
            end
            else if (vin < 0.945) begin
                x = vin - 0.895;
                f_nom = 612077000 + x * (1.74000738e+09 + x * (-286721429 + x * -1.36452381e+09));
                idd = 4.31542e-05 + x * 0.000153472;
                high = 1.09913 + x * -0.5894;
                low = 0.101588 + x * -0.128456;
            end
            else if (vin < 0.995) begin
                x = vin - 0.945;
                f_nom = 698190000 + x * (1.70110131e+09 + x * (-491400000 + x * -1.36452381e+09));
                idd = 5.08278e-05 + x * 0.000158282;
                high = 1.06966 + x * -0.71;
                low = 0.0951652 + x * -0.114736;
            end
            else if (vin >= 0.995) begin
                x = vin - 0.995;
                f_nom = 781846000 + x * (1.64172738e+09 + x * (0 + x * 0));
                idd = 5.87419e-05 + x * 0;
                high = 1.03416 + x * 0;
                low = 0.0894284 + x * 0;
            end
            u = min(max(vin, 0.695), 0.995) - 0.845;
            dfdvdd = -124182000 + u * (-307345667 + u * 2.57541556e+09);
        end

        // ff: frequency in Hz, a cubic spline through the tune bench's points; current in A and
        // levels in V, linear between them
        else if (corner == 2) begin
            if (vin < 0.695) begin
                x = vin - 0.695;
                f_nom = 371490000 + x * (2.28545774e+09 + x * (0 + x * 0));
                idd = 1.98696e-05 + x * 0;
                high = 1.18099 + x * 0;
                low = 0.179973 + x * 0;
            end
            else if (vin < 0.745) begin
                x = vin - 0.695;
                f_nom = 371490000 + x * (2.28545774e+09 + x * (3.82496786e+09 + x * -4.69045238e+09));
                idd = 1.98696e-05 + x * 0.000201172;
                high = 1.18099 + x * -0.169;
                low = 0.179973 + x * -1.2131;
            end
            else if (vin < 0.795) begin
                x = vin - 0.745;
                f_nom = 494739000 + x * (2.63277613e+09 + x * (3.1214e+09 + x * -4.69045238e+09));
                idd = 2.99282e-05 + x * 0.000223658;
                high = 1.17254 + x * -0.339;
                low = 0.119318 + x * -0.506392;
            end
            else if (vin < 0.845) begin
                x = vin - 0.795;
                f_nom = 633595000 + x * (2.90973774e+09 + x * (2.41783214e+09 + x * -1.07957381e+10));
                idd = 4.11111e-05 + x * 0.000242272;
                high = 1.15559 + x * -0.4926;
                low = 0.0939984 + x * -0.236434;
            end
            else if (vin < 0.895) begin
                x = vin - 0.845;
                f_nom = 783777000 + x * (3.07055292e+09 + x * (798471429 + x * -8.16659524e+09));
                idd = 5.32247e-05 + x * 0.000257972;
                high = 1.13096 + x * -0.603;
                low = 0.0821767 + x * -0.15209;
            end
            else if (vin < 0.945) begin
                x = vin - 0.895;
                f_nom = 938280000 + x * (3.0891506e+09 + x * (-426517857 + x * -4.00988095e+09));
                idd = 6.61233e-05 + x * 0.000270044;
                high = 1.10081 + x * -0.6684;
                low = 0.0745722 + x * -0.134;
            end
            else if (vin < 0.995) begin
                x = vin - 0.945;
                f_nom = 1.09117e+09 + x * (3.0164247e+09 + x * (-1.028e+09 + x * -4.00988095e+09));
                idd = 7.96255e-05 + x * 0.00027915;
                high = 1.06739 + x * -0.837;
                low = 0.0678722 + x * -0.137718;
            end
            else if (vin >= 0.995) begin
                x = vin - 0.995;
                f_nom = 1.23892e+09 + x * (2.8835506e+09 + x * (0 + x * 0));
                idd = 9.3583e-05 + x * 0;
                high = 1.02554 + x * 0;
                low = 0.0609863 + x * 0;
            end
            u = min(max(vin, 0.695), 0.995) - 0.845;
            dfdvdd = -192520000 + u * (-598047333 + u * 4.47542667e+09);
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
