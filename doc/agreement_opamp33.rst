.. written by `python3 -m kurstack agree build/opamp33/sizing.json`: predicted / ngspice, each device's figures summed over its fingers

.. csv-table::
   :header: "point", "device", "id (uA)", "gm (uS)", "gds (uS)", "vgs (V)", "vds - vdsat (V)"

   "tt", "supply", "215.5 / 215.5", "", "", "", ""
   "tt", "M1", "14.51 / 14.5", "277.3 / 274", "2.183 / 2.13", "0.618 / 0.6178", "0.215 / 0.217"
   "tt", "M2", "14.51 / 14.52", "277.3 / 274.2", "2.183 / 2.159", "0.618 / 0.6178", "0.215 / 0.212"
   "tt", "M3", "14.51 / 14.5", "250.8 / 247", "8.741 / 8.636", "0.7817 / 0.7817", "0.911 / 0.909"
   "tt", "M4", "14.51 / 14.52", "250.8 / 248.4", "8.741 / 9.278", "0.7817 / 0.7864", "0.911 / 0.780"
   "tt", "M5", "14.51 / 14.5", "228.9 / 228.8", "3.45 / 3.422", "0.9999 / 0.9998", "0.157 / 0.156"
   "tt", "M6", "14.51 / 14.52", "228.9 / 229", "3.45 / 3.376", "0.9999 / 0.9998", "0.157 / 0.160"
   "tt", "M7", "14.51 / 14.5", "151.4 / 151.1", "5.499 / 5.452", "1.144 / 1.144", "0.596 / 0.596"
   "tt", "M8", "14.51 / 14.52", "151.4 / 152.7", "5.499 / 5.097", "1.144 / 1.14", "0.596 / 0.727"
   "tt", "MB0", "5 / 5", "72.53 / 72.47", "0.391 / 0.39", "0.6763 / 0.6762", "0.552 / 0.552"
   "tt", "M0", "33.86 / 33.86", "493.9 / 493.7", "4.459 / 4.373", "0.6763 / 0.6762", "0.198 / 0.198"
   "tt", "MN0", "4.838 / 4.838", "70.57 / 70.54", "0.6333 / 0.621", "0.6763 / 0.6762", "0.199 / 0.199"
   "tt", "M0C", "33.86 / 33.86", "579.7 / 541", "1.799 / 1.58", "0.9732 / 0.9715", "0.616 / 0.619"
   "tt", "MN0C", "4.838 / 4.838", "83.29 / 77.46", "0.1279 / 0.1173", "0.9716 / 0.9699", "1.709 / 1.712"
   "tt", "MR0C", "5.033 / 5.035", "85.14 / 79.78", "0.1962 / 0.1766", "0.9746 / 0.9729", "0.879 / 0.880"
   "tt", "MR0", "5.033 / 5.035", "8.449 / 8.459", "10.32 / 10.3", "1.295 / 1.293", "-0.298 / -0.297"
   "tt", "MR3", "4.841 / 4.841", "84.55 / 83.02", "3.237 / 3.187", "0.7884 / 0.7883", "0.731 / 0.731"
   "tt", "MR1", "4.841 / 4.841", "12.95 / 12.9", "8.676 / 8.532", "1.082 / 1.084", "-0.149 / -0.149"
   "tt", "MPD", "4.838 / 4.838", "47.31 / 47.3", "0.2553 / 0.255", "1.174 / 1.174", "1.009 / 1.008"
   "tt", "MP1", "5.033 / 5.034", "48.66 / 48.65", "0.2225 / 0.2223", "1.174 / 1.174", "1.840 / 1.841"
   "tt", "MP2", "4.841 / 4.841", "47.33 / 47.32", "0.2545 / 0.2543", "1.174 / 1.174", "1.021 / 1.018"
   "tt", "MP3", "5.117 / 5.118", "49.21 / 49.2", "0.2152 / 0.2151", "1.174 / 1.174", "2.222 / 2.222"
   "tt", "MBH", "5.117 / 5.118", "64.08 / 63.88", "0.1698 / 0.1678", "0.9125 / 0.9121", "0.795 / 0.794"
   "tt", "MN4", "5.239 / 5.24", "65.35 / 65.14", "0.09794 / 0.09719", "0.9125 / 0.9121", "1.792 / 1.794"
   "tt", "MR7", "5.239 / 5.24", "63.6 / 62.89", "1.85 / 1.814", "1.112 / 1.111", "0.976 / 0.976"
   "tt", "MR5", "5.239 / 5.24", "24.69 / 24.83", "5.264 / 4.988", "1.39 / 1.388", "-0.036 / -0.036"
   "tt", "M9", "156.4 / 156.4", "1852 / 1848", "10.18 / 10.1", "1.133 / 1.133", "1.500 / 1.500"
   "tt", "M10", "156.4 / 156.4", "1953 / 1946", "3.203 / 3.177", "0.9125 / 0.9121", "1.532 / 1.532"
   "ss_hot", "supply", "217.1 / 224.2", "", "", "", ""
   "ss_hot", "M1", "14.81 / 14.81", "222.6 / 222.4", "1.543 / 1.521", "0.5745 / 0.5744", "0.309 / 0.316"
   "ss_hot", "M2", "14.81 / 14.83", "222.6 / 222.6", "1.543 / 1.541", "0.5745 / 0.5745", "0.309 / 0.308"
   "ss_hot", "M3", "14.81 / 14.81", "196.1 / 194.5", "7.893 / 7.863", "0.718 / 0.7182", "0.736 / 0.730"
   "ss_hot", "M4", "14.81 / 14.83", "196.1 / 196.3", "7.893 / 8.921", "0.718 / 0.7263", "0.736 / 0.542"
   "ss_hot", "M5", "14.81 / 14.81", "192.2 / 190.8", "3.636 / 3.404", "0.8392 / 0.8388", "0.140 / 0.147"
   "ss_hot", "M6", "14.81 / 14.83", "192.2 / 191.1", "3.636 / 3.317", "0.8392 / 0.8388", "0.140 / 0.152"
   "ss_hot", "M7", "14.81 / 14.81", "127.8 / 127.5", "5.404 / 5.4", "1.064 / 1.065", "0.387 / 0.379"
   "ss_hot", "M8", "14.81 / 14.83", "127.8 / 130", "5.404 / 4.676", "1.064 / 1.059", "0.387 / 0.571"
   "ss_hot", "MB0", "5 / 5", "59.27 / 59.19", "0.3382 / 0.3371", "0.647 / 0.6469", "0.486 / 0.486"
   "ss_hot", "M0", "34.53 / 34.54", "410.1 / 409.7", "2.964 / 2.916", "0.647 / 0.6469", "0.304 / 0.308"
   "ss_hot", "MN0", "4.933 / 4.935", "58.6 / 58.54", "0.4217 / 0.4149", "0.647 / 0.6469", "0.307 / 0.311"
   "ss_hot", "M0C", "34.53 / 34.54", "432 / 423.5", "3.1 / 2.758", "0.948 / 0.9484", "0.337 / 0.334"
   "ss_hot", "MN0C", "4.933 / 4.935", "62.21 / 60.89", "0.1167 / 0.1123", "0.9457 / 0.9462", "1.336 / 1.333"
   "ss_hot", "MR0C", "5.048 / 5.115", "63.18 / 62.52", "0.1667 / 0.1596", "0.948 / 0.9493", "0.824 / 0.826"
   "ss_hot", "MR0", "5.048 / 5.115", "6.847 / 6.896", "6.366 / 6.388", "1.413 / 1.417", "-0.308 / -0.309"
   "ss_hot", "MR3", "4.899 / 4.892", "64.92 / 64.49", "2.761 / 2.744", "0.7213 / 0.7211", "0.642 / 0.642"
   "ss_hot", "MR1", "4.899 / 4.892", "10.97 / 10.86", "4.976 / 4.791", "1.139 / 1.145", "-0.119 / -0.118"
   "ss_hot", "MPD", "4.933 / 4.924", "41.01 / 40.96", "0.2418 / 0.2412", "1.075 / 1.074", "0.871 / 0.871"
   "ss_hot", "MP1", "5.048 / 5.037", "41.73 / 41.67", "0.2092 / 0.2091", "1.075 / 1.074", "1.383 / 1.379"
   "ss_hot", "MP2", "4.899 / 4.887", "40.78 / 40.71", "0.2575 / 0.2576", "1.075 / 1.074", "0.732 / 0.725"
   "ss_hot", "MP3", "5.159 / 5.149", "42.39 / 42.34", "0.1923 / 0.192", "1.075 / 1.074", "1.943 / 1.939"
   "ss_hot", "MBH", "5.159 / 5.378", "49.62 / 50.96", "0.1656 / 0.1698", "0.8533 / 0.8574", "0.700 / 0.702"
   "ss_hot", "MN4", "5.256 / 5.476", "50.46 / 51.8", "0.08913 / 0.09232", "0.8533 / 0.8574", "1.537 / 1.526"
   "ss_hot", "MR7", "5.256 / 5.476", "53.29 / 54.34", "1.578 / 1.604", "1.022 / 1.026", "0.849 / 0.851"
   "ss_hot", "MR5", "5.256 / 5.476", "19.35 / 19.69", "7.133 / 7.295", "1.31 / 1.318", "-0.085 / -0.088"
   "ss_hot", "M9", "157.2 / 163.8", "1534 / 1575", "10.3 / 10.66", "1.029 / 1.033", "1.313 / 1.309"
   "ss_hot", "M10", "157.2 / 163.8", "1509 / 1550", "2.912 / 3.009", "0.8533 / 0.8574", "1.347 / 1.344"
   "ff_cold", "supply", "215.1 / 215.2", "", "", "", ""
   "ff_cold", "M1", "14.18 / 14.18", "323.2 / 319.9", "3.066 / 2.931", "0.6461 / 0.6459", "0.161 / 0.162"
   "ff_cold", "M2", "14.18 / 14.19", "323.2 / 320", "3.066 / 2.967", "0.6461 / 0.6459", "0.161 / 0.159"
   "ff_cold", "M3", "14.18 / 14.18", "313.8 / 305.5", "9.491 / 9.255", "0.8087 / 0.8085", "1.070 / 1.071"
   "ff_cold", "M4", "14.18 / 14.19", "313.8 / 306.1", "9.491 / 9.674", "0.8087 / 0.8111", "1.070 / 0.988"
   "ff_cold", "M5", "14.18 / 14.18", "279.6 / 276.6", "3.585 / 3.505", "1.105 / 1.105", "0.177 / 0.177"
   "ff_cold", "M6", "14.18 / 14.19", "279.6 / 276.7", "3.585 / 3.483", "1.105 / 1.105", "0.177 / 0.179"
   "ff_cold", "M7", "14.18 / 14.18", "175.3 / 174.9", "6.071 / 6.02", "1.185 / 1.184", "0.728 / 0.727"
   "ff_cold", "M8", "14.18 / 14.19", "175.3 / 175.9", "6.071 / 5.826", "1.185 / 1.182", "0.728 / 0.811"
   "ff_cold", "MB0", "5 / 5", "85.43 / 85.08", "0.4633 / 0.4604", "0.6957 / 0.6954", "0.598 / 0.598"
   "ff_cold", "M0", "33.15 / 33.16", "571.5 / 569.7", "7.219 / 6.762", "0.6957 / 0.6954", "0.135 / 0.135"
   "ff_cold", "MN0", "4.737 / 4.739", "81.67 / 81.41", "1.017 / 0.9561", "0.6957 / 0.6954", "0.137 / 0.136"
   "ff_cold", "M0C", "33.15 / 33.16", "692.2 / 669.2", "1.533 / 1.411", "0.9807 / 0.9794", "0.849 / 0.851"
   "ff_cold", "MN0C", "4.737 / 4.739", "98.59 / 95.64", "0.1353 / 0.1294", "0.9791 / 0.9779", "2.066 / 2.067"
   "ff_cold", "MR0C", "5.037 / 5.04", "103.9 / 100.2", "0.221 / 0.2028", "0.9831 / 0.9816", "0.909 / 0.909"
   "ff_cold", "MR0", "5.037 / 5.04", "10.01 / 10.01", "15.58 / 15.54", "1.213 / 1.211", "-0.277 / -0.276"
   "ff_cold", "MR3", "4.786 / 4.788", "105.9 / 103.8", "3.761 / 3.693", "0.8188 / 0.8187", "0.776 / 0.776"
   "ff_cold", "MR1", "4.786 / 4.788", "15.08 / 15", "12.96 / 12.88", "1.037 / 1.037", "-0.147 / -0.148"
   "ff_cold", "MPD", "4.737 / 4.739", "54.68 / 54.63", "0.2813 / 0.2806", "1.229 / 1.229", "1.093 / 1.093"
   "ff_cold", "MP1", "5.037 / 5.04", "57.02 / 56.97", "0.2468 / 0.2462", "1.229 / 1.229", "2.251 / 2.253"
   "ff_cold", "MP2", "4.786 / 4.788", "55.08 / 55.03", "0.2721 / 0.2714", "1.229 / 1.229", "1.273 / 1.273"
   "ff_cold", "MP3", "5.103 / 5.106", "57.51 / 57.46", "0.2431 / 0.2427", "1.229 / 1.229", "2.523 / 2.523"
   "ff_cold", "MBH", "5.103 / 5.106", "80.36 / 80.02", "0.1861 / 0.1832", "0.9416 / 0.9411", "0.848 / 0.848"
   "ff_cold", "MN4", "5.267 / 5.269", "82.37 / 82.01", "0.1101 / 0.1091", "0.9416 / 0.9411", "2.070 / 2.071"
   "ff_cold", "MR7", "5.267 / 5.27", "74.59 / 73.47", "2.228 / 2.175", "1.159 / 1.158", "1.049 / 1.049"
   "ff_cold", "MR5", "5.267 / 5.27", "30.66 / 30.91", "3.167 / 2.772", "1.437 / 1.435", "0.010 / 0.010"
   "ff_cold", "M9", "156.8 / 156.8", "2182 / 2175", "10.41 / 10.3", "1.191 / 1.19", "1.679 / 1.679"
   "ff_cold", "M10", "156.8 / 156.8", "2457 / 2446", "3.605 / 3.571", "0.9416 / 0.9411", "1.707 / 1.707"
   "ss_cold", "M1", "14.27 / 14.3", "321.4 / 318.9", "4.567 / 4.032", "0.6796 / 0.6793", "0.111 / 0.112"
   "ss_cold", "M2", "14.27 / 14.32", "321.4 / 318.9", "4.567 / 4.301", "0.6796 / 0.6795", "0.111 / 0.105"
   "ss_cold", "M3", "14.27 / 14.3", "325.1 / 316.8", "13.45 / 13.11", "0.939 / 0.939", "0.412 / 0.412"
   "ss_cold", "M4", "14.27 / 14.32", "325.1 / 319.8", "13.45 / 15.95", "0.939 / 0.9454", "0.412 / 0.269"
   "ss_cold", "M5", "14.27 / 14.3", "278 / 274.7", "5.513 / 4.717", "1.14 / 1.139", "0.104 / 0.108"
   "ss_cold", "M6", "14.27 / 14.32", "278 / 275.1", "5.513 / 4.607", "1.14 / 1.139", "0.104 / 0.111"
   "ss_cold", "M7", "14.27 / 14.3", "173.3 / 171.3", "5.076 / 4.896", "1.284 / 1.284", "0.827 / 0.824"
   "ss_cold", "M8", "14.27 / 14.32", "173.3 / 172.8", "5.076 / 4.646", "1.284 / 1.28", "0.827 / 0.969"
   "ss_cold", "MB0", "5 / 5", "84.27 / 84.04", "0.449 / 0.4467", "0.7286 / 0.7283", "0.630 / 0.630"
   "ss_cold", "M0", "33.08 / 33.12", "563 / 562.4", "7.097 / 6.513", "0.7286 / 0.7283", "0.135 / 0.138"
   "ss_cold", "MN0", "4.727 / 4.732", "80.45 / 80.36", "1.008 / 0.927", "0.7286 / 0.7283", "0.136 / 0.138"
   "ss_cold", "M0C", "33.08 / 33.12", "676.8 / 660.4", "1.243 / 1.168", "1.052 / 1.052", "0.913 / 0.911"
   "ss_cold", "MN0C", "4.727 / 4.732", "96.6 / 94.39", "0.1387 / 0.1325", "1.051 / 1.051", "1.376 / 1.375"
   "ss_cold", "MR0C", "4.829 / 4.908", "98.44 / 96.98", "0.1731 / 0.1641", "1.053 / 1.053", "0.979 / 0.980"
   "ss_cold", "MR0", "4.829 / 4.908", "8.87 / 8.956", "15.07 / 15.1", "1.286 / 1.288", "-0.303 / -0.303"
   "ss_cold", "MR3", "4.535 / 4.501", "100 / 97.78", "3.001 / 2.941", "0.9207 / 0.9203", "0.877 / 0.877"
   "ss_cold", "MR1", "4.535 / 4.501", "12.04 / 11.94", "15.6 / 15.31", "1.119 / 1.119", "-0.202 / -0.199"
   "ss_cold", "MPD", "4.727 / 4.691", "53.47 / 53.11", "0.2674 / 0.2647", "1.316 / 1.315", "1.177 / 1.177"
   "ss_cold", "MP1", "4.829 / 4.792", "54.27 / 53.9", "0.252 / 0.2497", "1.316 / 1.315", "1.575 / 1.573"
   "ss_cold", "MP2", "4.535 / 4.501", "51.86 / 51.51", "0.3363 / 0.3313", "1.316 / 1.315", "0.522 / 0.522"
   "ss_cold", "MP3", "4.898 / 4.86", "54.79 / 54.42", "0.245 / 0.2428", "1.316 / 1.315", "1.850 / 1.849"
   "ss_cold", "MBH", "4.898 / 5.05", "76.85 / 78.01", "0.1467 / 0.1481", "1.011 / 1.012", "0.916 / 0.917"
   "ss_cold", "MN4", "4.962 / 5.115", "77.66 / 78.82", "0.1094 / 0.1109", "1.011 / 1.012", "1.441 / 1.436"
   "ss_cold", "MR7", "4.962 / 5.115", "70.1 / 70.45", "1.742 / 1.728", "1.255 / 1.257", "1.145 / 1.146"
   "ss_cold", "MR5", "4.962 / 5.115", "24.85 / 25.26", "9.624 / 9.597", "1.465 / 1.469", "-0.065 / -0.066"
   "ss_cold", "M9", "150 / 154.6", "2024 / 2056", "13.73 / 13.95", "1.285 / 1.287", "0.974 / 0.972"
   "ss_cold", "M10", "150 / 154.6", "2343 / 2378", "2.925 / 2.962", "1.011 / 1.012", "1.806 / 1.805"

.. csv-table::
   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)"

   "tt", "107 / 107.3", "20.58 / 18.67", "79 / 76.41"
   "ss_hot", "103.2 / 104.1", "14.7 / 13.77", "80.96 / 79.71"
   "ff_cold", "108.6 / 108.9", "27.15 / 24.1", "75.56 / 72.81"
