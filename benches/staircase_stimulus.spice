* ============================================================================
* staircase_stimulus.spice   input steps, written by make_staircase.py
* ============================================================================
* Seed 2026, 72 steps after 12 warm-up cycles, stop at
* 442.5 ns. Do not edit: run python3 benches/make_staircase.py.
VSINP sinp 0 PWL(0.000n 0.9 60.000n 0.9 60.100n 0.959375 65.000n 0.959375 65.100n 1.003125 70.000n 1.003125 70.100n 0.940625 75.000n 0.940625 75.100n 0.803125 80.000n 0.803125 80.100n 0.890625 85.000n 0.890625 85.100n 0.778125 90.000n 0.778125 90.100n 0.815625 95.000n 0.815625 95.100n 0.765625 100.000n 0.765625 100.100n 0.753125 105.000n 0.753125 105.100n 1.028125 110.000n 1.028125 110.100n 0.734375 115.000n 0.734375 115.100n 1.009375 120.000n 1.009375 120.100n 0.721875 125.000n 0.721875 125.100n 1.078125 130.000n 1.078125 130.100n 0.859375 135.000n 0.859375 135.100n 1.046875 140.000n 1.046875 140.100n 0.809375 145.000n 0.809375 145.100n 1.084375 150.000n 1.084375 150.100n 0.996875 155.000n 0.996875 155.100n 0.740625 160.000n 0.740625 160.100n 0.759375 165.000n 0.759375 165.100n 1.071875 170.000n 1.071875 170.100n 0.921875 175.000n 0.921875 175.100n 0.884375 180.000n 0.884375 180.100n 1.059375 185.000n 1.059375 185.100n 0.771875 190.000n 0.771875 190.100n 0.821875 195.000n 0.821875 195.100n 1.090625 200.000n 1.090625 200.100n 0.903125 205.000n 0.903125 205.100n 0.978125 210.000n 0.978125 210.100n 1.065625 215.000n 1.065625 215.100n 0.709375 220.000n 0.709375 220.100n 1.053125 225.000n 1.053125 225.100n 0.834375 230.000n 0.834375 230.100n 1.015625 235.000n 1.015625 235.100n 0.990625 240.000n 0.990625 240.100n 0.871875 245.000n 0.871875 245.100n 0.715625 250.000n 0.715625 250.100n 0.971875 255.000n 0.971875 255.100n 0.928125 260.000n 0.928125 260.100n 0.840625 265.000n 0.840625 265.100n 0.909375 270.000n 0.909375 270.100n 0.703125 275.000n 0.703125 275.100n 0.984375 280.000n 0.984375 280.100n 0.853125 285.000n 0.853125 285.100n 0.828125 290.000n 0.828125 290.100n 0.784375 295.000n 0.784375 295.100n 0.915625 300.000n 0.915625 300.100n 0.796875 305.000n 0.796875 305.100n 0.790625 310.000n 0.790625 310.100n 0.846875 315.000n 0.846875 315.100n 1.040625 320.000n 1.040625 320.100n 1.034375 325.000n 1.034375 325.100n 0.878125 330.000n 0.878125 330.100n 0.953125 335.000n 0.953125 335.100n 0.746875 340.000n 0.746875 340.100n 0.865625 345.000n 0.865625 345.100n 0.896875 350.000n 0.896875 350.100n 1.021875 355.000n 1.021875 355.100n 0.934375 360.000n 0.934375 360.100n 1.096875 365.000n 1.096875 365.100n 0.946875 370.000n 0.946875 370.100n 0.728125 375.000n 0.728125 375.100n 0.965625 380.000n 0.965625 380.100n 1.125000 385.000n 1.125000 385.100n 0.675000 390.000n 0.675000 390.100n 1.160000 395.000n 1.160000 395.100n 0.640000 400.000n 0.640000 400.100n 1.200000 405.000n 1.200000 405.100n 0.600000 410.000n 0.600000 410.100n {vdd} 415.000n {vdd} 415.100n 0)
VSINN sinn 0 PWL(0.000n 0.9 60.000n 0.9 60.100n 0.840625 65.000n 0.840625 65.100n 0.796875 70.000n 0.796875 70.100n 0.859375 75.000n 0.859375 75.100n 0.996875 80.000n 0.996875 80.100n 0.909375 85.000n 0.909375 85.100n 1.021875 90.000n 1.021875 90.100n 0.984375 95.000n 0.984375 95.100n 1.034375 100.000n 1.034375 100.100n 1.046875 105.000n 1.046875 105.100n 0.771875 110.000n 0.771875 110.100n 1.065625 115.000n 1.065625 115.100n 0.790625 120.000n 0.790625 120.100n 1.078125 125.000n 1.078125 125.100n 0.721875 130.000n 0.721875 130.100n 0.940625 135.000n 0.940625 135.100n 0.753125 140.000n 0.753125 140.100n 0.990625 145.000n 0.990625 145.100n 0.715625 150.000n 0.715625 150.100n 0.803125 155.000n 0.803125 155.100n 1.059375 160.000n 1.059375 160.100n 1.040625 165.000n 1.040625 165.100n 0.728125 170.000n 0.728125 170.100n 0.878125 175.000n 0.878125 175.100n 0.915625 180.000n 0.915625 180.100n 0.740625 185.000n 0.740625 185.100n 1.028125 190.000n 1.028125 190.100n 0.978125 195.000n 0.978125 195.100n 0.709375 200.000n 0.709375 200.100n 0.896875 205.000n 0.896875 205.100n 0.821875 210.000n 0.821875 210.100n 0.734375 215.000n 0.734375 215.100n 1.090625 220.000n 1.090625 220.100n 0.746875 225.000n 0.746875 225.100n 0.965625 230.000n 0.965625 230.100n 0.784375 235.000n 0.784375 235.100n 0.809375 240.000n 0.809375 240.100n 0.928125 245.000n 0.928125 245.100n 1.084375 250.000n 1.084375 250.100n 0.828125 255.000n 0.828125 255.100n 0.871875 260.000n 0.871875 260.100n 0.959375 265.000n 0.959375 265.100n 0.890625 270.000n 0.890625 270.100n 1.096875 275.000n 1.096875 275.100n 0.815625 280.000n 0.815625 280.100n 0.946875 285.000n 0.946875 285.100n 0.971875 290.000n 0.971875 290.100n 1.015625 295.000n 1.015625 295.100n 0.884375 300.000n 0.884375 300.100n 1.003125 305.000n 1.003125 305.100n 1.009375 310.000n 1.009375 310.100n 0.953125 315.000n 0.953125 315.100n 0.759375 320.000n 0.759375 320.100n 0.765625 325.000n 0.765625 325.100n 0.921875 330.000n 0.921875 330.100n 0.846875 335.000n 0.846875 335.100n 1.053125 340.000n 1.053125 340.100n 0.934375 345.000n 0.934375 345.100n 0.903125 350.000n 0.903125 350.100n 0.778125 355.000n 0.778125 355.100n 0.865625 360.000n 0.865625 360.100n 0.703125 365.000n 0.703125 365.100n 0.853125 370.000n 0.853125 370.100n 1.071875 375.000n 1.071875 375.100n 0.834375 380.000n 0.834375 380.100n 0.675000 385.000n 0.675000 385.100n 1.125000 390.000n 1.125000 390.100n 0.640000 395.000n 0.640000 395.100n 1.160000 400.000n 1.160000 400.100n 0.600000 405.000n 0.600000 405.100n 1.200000 410.000n 1.200000 410.100n 0 415.000n 0 415.100n {vdd})
