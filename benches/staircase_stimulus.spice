* ============================================================================
* staircase_stimulus.spice   input steps, written by make_staircase.py
* ============================================================================
* Seed 2026, 84 steps after 8 warm-up cycles, stop at
* 482.5 ns. Do not edit: run python3 benches/make_staircase.py.
VSINP sinp 0 PWL(0.000n 0.9 41.100n 0.9 41.200n 0.959375 46.100n 0.959375 46.200n 1.003125 51.100n 1.003125 51.200n 0.940625 56.100n 0.940625 56.200n 0.803125 61.100n 0.803125 61.200n 1.094688 66.100n 1.094688 66.200n 0.890625 71.100n 0.890625 71.200n 0.778125 76.100n 0.778125 76.200n 0.815625 81.100n 0.815625 81.200n 0.765625 86.100n 0.765625 86.200n 0.753125 91.100n 0.753125 91.200n 0.955313 96.100n 0.955313 96.200n 1.028125 101.100n 1.028125 101.200n 0.734375 106.100n 0.734375 106.200n 1.009375 111.100n 1.009375 111.200n 0.721875 116.100n 0.721875 116.200n 1.078125 121.100n 1.078125 121.200n 0.859375 126.100n 0.859375 126.200n 1.046875 131.100n 1.046875 131.200n 0.809375 136.100n 0.809375 136.200n 1.084375 141.100n 1.084375 141.200n 0.880313 146.100n 0.880313 146.200n 0.996875 151.100n 0.996875 151.200n 0.740625 156.100n 0.740625 156.200n 0.759375 161.100n 0.759375 161.200n 1.071875 166.100n 1.071875 166.200n 0.921875 171.100n 0.921875 171.200n 0.884375 176.100n 0.884375 176.200n 1.059375 181.100n 1.059375 181.200n 0.844688 186.100n 0.844688 186.200n 0.771875 191.100n 0.771875 191.200n 0.821875 196.100n 0.821875 196.200n 1.090625 201.100n 1.090625 201.200n 0.882188 206.100n 0.882188 206.200n 0.903125 211.100n 0.903125 211.200n 0.978125 216.100n 0.978125 216.200n 1.065625 221.100n 1.065625 221.200n 0.709375 226.100n 0.709375 226.200n 0.936562 231.100n 0.936562 231.200n 1.053125 236.100n 1.053125 236.200n 0.834375 241.100n 0.834375 241.200n 1.015625 246.100n 1.015625 246.200n 0.990625 251.100n 0.990625 251.200n 0.871875 256.100n 0.871875 256.200n 0.715625 261.100n 0.715625 261.200n 0.971875 266.100n 0.971875 266.200n 0.928125 271.100n 0.928125 271.200n 0.840625 276.100n 0.840625 276.200n 0.909375 281.100n 0.909375 281.200n 0.703125 286.100n 0.703125 286.200n 0.911563 291.100n 0.911563 291.200n 0.984375 296.100n 0.984375 296.200n 0.853125 301.100n 0.853125 301.200n 0.828125 306.100n 0.828125 306.200n 0.784375 311.100n 0.784375 311.200n 0.915625 316.100n 0.915625 316.200n 0.796875 321.100n 0.796875 321.200n 0.790625 326.100n 0.790625 326.200n 0.846875 331.100n 0.846875 331.200n 1.040625 336.100n 1.040625 336.200n 0.800937 341.100n 0.800937 341.200n 1.034375 346.100n 1.034375 346.200n 0.725938 351.100n 0.725938 351.200n 0.878125 356.100n 0.878125 356.200n 0.953125 361.100n 0.953125 361.200n 0.746875 366.100n 0.746875 366.200n 0.865625 371.100n 0.865625 371.200n 0.896875 376.100n 0.896875 376.200n 1.021875 381.100n 1.021875 381.200n 0.780312 386.100n 0.780312 386.200n 0.934375 391.100n 0.934375 391.200n 1.096875 396.100n 1.096875 396.200n 0.786563 401.100n 0.786563 401.200n 0.946875 406.100n 0.946875 406.200n 0.728125 411.100n 0.728125 411.200n 0.965625 416.100n 0.965625 416.200n 0.732187 421.100n 0.732187 421.200n 1.125000 426.100n 1.125000 426.200n 0.675000 431.100n 0.675000 431.200n 1.160000 436.100n 1.160000 436.200n 0.640000 441.100n 0.640000 441.200n 1.200000 446.100n 1.200000 446.200n 0.600000 451.100n 0.600000 451.200n {vdd} 456.100n {vdd} 456.200n 0)
VSINN sinn 0 PWL(0.000n 0.9 41.100n 0.9 41.200n 0.840625 46.100n 0.840625 46.200n 0.796875 51.100n 0.796875 51.200n 0.859375 56.100n 0.859375 56.200n 0.996875 61.100n 0.996875 61.200n 0.705313 66.100n 0.705313 66.200n 0.909375 71.100n 0.909375 71.200n 1.021875 76.100n 1.021875 76.200n 0.984375 81.100n 0.984375 81.200n 1.034375 86.100n 1.034375 86.200n 1.046875 91.100n 1.046875 91.200n 0.844688 96.100n 0.844688 96.200n 0.771875 101.100n 0.771875 101.200n 1.065625 106.100n 1.065625 106.200n 0.790625 111.100n 0.790625 111.200n 1.078125 116.100n 1.078125 116.200n 0.721875 121.100n 0.721875 121.200n 0.940625 126.100n 0.940625 126.200n 0.753125 131.100n 0.753125 131.200n 0.990625 136.100n 0.990625 136.200n 0.715625 141.100n 0.715625 141.200n 0.919687 146.100n 0.919687 146.200n 0.803125 151.100n 0.803125 151.200n 1.059375 156.100n 1.059375 156.200n 1.040625 161.100n 1.040625 161.200n 0.728125 166.100n 0.728125 166.200n 0.878125 171.100n 0.878125 171.200n 0.915625 176.100n 0.915625 176.200n 0.740625 181.100n 0.740625 181.200n 0.955313 186.100n 0.955313 186.200n 1.028125 191.100n 1.028125 191.200n 0.978125 196.100n 0.978125 196.200n 0.709375 201.100n 0.709375 201.200n 0.917813 206.100n 0.917813 206.200n 0.896875 211.100n 0.896875 211.200n 0.821875 216.100n 0.821875 216.200n 0.734375 221.100n 0.734375 221.200n 1.090625 226.100n 1.090625 226.200n 0.863438 231.100n 0.863438 231.200n 0.746875 236.100n 0.746875 236.200n 0.965625 241.100n 0.965625 241.200n 0.784375 246.100n 0.784375 246.200n 0.809375 251.100n 0.809375 251.200n 0.928125 256.100n 0.928125 256.200n 1.084375 261.100n 1.084375 261.200n 0.828125 266.100n 0.828125 266.200n 0.871875 271.100n 0.871875 271.200n 0.959375 276.100n 0.959375 276.200n 0.890625 281.100n 0.890625 281.200n 1.096875 286.100n 1.096875 286.200n 0.888437 291.100n 0.888437 291.200n 0.815625 296.100n 0.815625 296.200n 0.946875 301.100n 0.946875 301.200n 0.971875 306.100n 0.971875 306.200n 1.015625 311.100n 1.015625 311.200n 0.884375 316.100n 0.884375 316.200n 1.003125 321.100n 1.003125 321.200n 1.009375 326.100n 1.009375 326.200n 0.953125 331.100n 0.953125 331.200n 0.759375 336.100n 0.759375 336.200n 0.999063 341.100n 0.999063 341.200n 0.765625 346.100n 0.765625 346.200n 1.074063 351.100n 1.074063 351.200n 0.921875 356.100n 0.921875 356.200n 0.846875 361.100n 0.846875 361.200n 1.053125 366.100n 1.053125 366.200n 0.934375 371.100n 0.934375 371.200n 0.903125 376.100n 0.903125 376.200n 0.778125 381.100n 0.778125 381.200n 1.019688 386.100n 1.019688 386.200n 0.865625 391.100n 0.865625 391.200n 0.703125 396.100n 0.703125 396.200n 1.013437 401.100n 1.013437 401.200n 0.853125 406.100n 0.853125 406.200n 1.071875 411.100n 1.071875 411.200n 0.834375 416.100n 0.834375 416.200n 1.067813 421.100n 1.067813 421.200n 0.675000 426.100n 0.675000 426.200n 1.125000 431.100n 1.125000 431.200n 0.640000 436.100n 0.640000 436.200n 1.160000 441.100n 1.160000 441.200n 0.600000 446.100n 0.600000 446.200n 1.200000 451.100n 1.200000 451.200n 0 456.100n 0 456.200n {vdd})
