.. written by `python3 -m kurstack agree build/opamp33/sizing.json`: predicted / ngspice, each device's figures summed over its fingers

.. csv-table::
   :header: "point", "device", "id (uA)", "gm (uS)", "gds (uS)", "vgs (V)", "vds - vdsat (V)"

   "tt", "M1", "14.51 / 14.5", "277.4 / 274", "2.183 / 2.13", "0.6181 / 0.6177", "0.215 / 0.217"
   "tt", "M2", "14.51 / 14.51", "277.4 / 274.1", "2.183 / 2.159", "0.6181 / 0.6178", "0.215 / 0.212"
   "tt", "M3", "14.51 / 14.5", "250.8 / 246.9", "8.743 / 8.633", "0.7818 / 0.7817", "0.911 / 0.909"
   "tt", "M4", "14.51 / 14.51", "250.8 / 248.4", "8.743 / 9.274", "0.7818 / 0.7864", "0.911 / 0.780"
   "tt", "M5", "14.51 / 14.5", "229 / 228.8", "3.449 / 3.421", "0.9999 / 0.9998", "0.157 / 0.156"
   "tt", "M6", "14.51 / 14.51", "229 / 229", "3.449 / 3.375", "0.9999 / 0.9998", "0.157 / 0.159"
   "tt", "M7", "14.51 / 14.5", "151 / 151.1", "5.484 / 5.451", "1.144 / 1.143", "0.596 / 0.596"
   "tt", "M8", "14.51 / 14.51", "151 / 152.7", "5.484 / 5.095", "1.144 / 1.14", "0.596 / 0.727"
   "tt", "MB0", "5 / 5", "72.53 / 72.47", "0.391 / 0.39", "0.6763 / 0.6762", "0.552 / 0.552"
   "tt", "M0", "33.86 / 33.85", "494 / 493.5", "4.432 / 4.419", "0.6763 / 0.6762", "0.200 / 0.195"
   "tt", "MN0", "4.839 / 4.837", "70.59 / 70.51", "0.6292 / 0.6274", "0.6763 / 0.6762", "0.201 / 0.197"
   "tt", "M0C", "33.86 / 33.85", "523.4 / 540.7", "1.598 / 1.572", "0.9644 / 0.9706", "0.619 / 0.622"
   "tt", "MN0C", "4.839 / 4.837", "74.95 / 77.42", "0.115 / 0.1171", "0.9627 / 0.9689", "1.712 / 1.715"
   "tt", "MR0C", "5.036 / 5.034", "77.22 / 79.75", "0.1773 / 0.1767", "0.966 / 0.972", "0.875 / 0.879"
   "tt", "MR0", "5.036 / 5.034", "8.59 / 8.489", "10.18 / 10.41", "1.288 / 1.289", "-0.291 / -0.297"
   "tt", "MR3", "4.842 / 4.839", "84.57 / 82.99", "3.238 / 3.186", "0.7884 / 0.7883", "0.731 / 0.731"
   "tt", "MR1", "4.842 / 4.839", "12.95 / 12.9", "8.676 / 8.532", "1.082 / 1.084", "-0.149 / -0.149"
   "tt", "MPD", "4.839 / 4.837", "47.32 / 47.29", "0.2553 / 0.2549", "1.174 / 1.174", "1.009 / 1.008"
   "tt", "MP1", "5.036 / 5.034", "48.68 / 48.65", "0.2223 / 0.2222", "1.174 / 1.174", "1.847 / 1.845"
   "tt", "MP2", "4.842 / 4.839", "47.34 / 47.31", "0.2545 / 0.2543", "1.174 / 1.174", "1.021 / 1.018"
   "tt", "MP3", "5.118 / 5.116", "49.22 / 49.19", "0.2152 / 0.215", "1.174 / 1.174", "2.222 / 2.223"
   "tt", "MBH", "5.118 / 5.116", "64.09 / 63.86", "0.1699 / 0.1678", "0.9125 / 0.9121", "0.795 / 0.794"
   "tt", "MN4", "5.24 / 5.238", "65.36 / 65.12", "0.09795 / 0.09716", "0.9125 / 0.9121", "1.793 / 1.794"
   "tt", "MR7", "5.24 / 5.238", "62.58 / 62.87", "1.817 / 1.813", "1.11 / 1.111", "0.976 / 0.976"
   "tt", "MR5", "5.24 / 5.238", "24.78 / 24.83", "5.14 / 4.986", "1.389 / 1.388", "-0.034 / -0.036"
   "tt", "M9", "156.4 / 156.3", "1852 / 1848", "10.18 / 10.09", "1.133 / 1.133", "1.500 / 1.501"
   "tt", "M10", "156.4 / 156.3", "1953 / 1946", "3.204 / 3.176", "0.9125 / 0.9121", "1.532 / 1.532"
   "ss_hot", "M1", "14.81 / 14.81", "222.6 / 222.3", "1.543 / 1.521", "0.5745 / 0.5744", "0.309 / 0.316"
   "ss_hot", "M2", "14.81 / 14.83", "222.6 / 222.6", "1.543 / 1.541", "0.5745 / 0.5745", "0.309 / 0.308"
   "ss_hot", "M3", "14.81 / 14.81", "196.1 / 194.5", "7.892 / 7.861", "0.718 / 0.7182", "0.736 / 0.730"
   "ss_hot", "M4", "14.81 / 14.83", "196.1 / 196.2", "7.892 / 8.918", "0.718 / 0.7262", "0.736 / 0.542"
   "ss_hot", "M5", "14.81 / 14.81", "192.2 / 190.7", "3.643 / 3.404", "0.8391 / 0.8388", "0.139 / 0.147"
   "ss_hot", "M6", "14.81 / 14.83", "192.2 / 191", "3.643 / 3.316", "0.8391 / 0.8388", "0.139 / 0.152"
   "ss_hot", "M7", "14.81 / 14.81", "127.6 / 127.5", "5.392 / 5.398", "1.063 / 1.065", "0.388 / 0.379"
   "ss_hot", "M8", "14.81 / 14.83", "127.6 / 129.9", "5.392 / 4.675", "1.063 / 1.059", "0.388 / 0.571"
   "ss_hot", "MB0", "5 / 5", "59.27 / 59.19", "0.3382 / 0.3371", "0.647 / 0.6469", "0.486 / 0.486"
   "ss_hot", "M0", "34.52 / 34.53", "410.1 / 409.6", "2.969 / 2.937", "0.647 / 0.6469", "0.303 / 0.305"
   "ss_hot", "MN0", "4.933 / 4.934", "58.59 / 58.52", "0.4225 / 0.4178", "0.647 / 0.6469", "0.306 / 0.307"
   "ss_hot", "M0C", "34.52 / 34.53", "413.8 / 423.3", "2.913 / 2.715", "0.9428 / 0.9472", "0.340 / 0.338"
   "ss_hot", "MN0C", "4.933 / 4.934", "59.61 / 60.86", "0.1116 / 0.1121", "0.9406 / 0.945", "1.339 / 1.337"
   "ss_hot", "MR0C", "5.048 / 5.116", "60.51 / 62.51", "0.1597 / 0.1597", "0.9428 / 0.9481", "0.822 / 0.825"
   "ss_hot", "MR0", "5.048 / 5.116", "6.913 / 6.928", "6.353 / 6.463", "1.407 / 1.412", "-0.304 / -0.309"
   "ss_hot", "MR3", "4.898 / 4.89", "64.91 / 64.47", "2.761 / 2.743", "0.7212 / 0.7211", "0.642 / 0.642"
   "ss_hot", "MR1", "4.898 / 4.89", "10.97 / 10.86", "4.976 / 4.79", "1.139 / 1.145", "-0.119 / -0.118"
   "ss_hot", "MPD", "4.933 / 4.922", "41.01 / 40.95", "0.2417 / 0.2411", "1.075 / 1.074", "0.871 / 0.871"
   "ss_hot", "MP1", "5.048 / 5.036", "41.74 / 41.67", "0.209 / 0.2088", "1.075 / 1.074", "1.389 / 1.384"
   "ss_hot", "MP2", "4.898 / 4.886", "40.77 / 40.71", "0.2575 / 0.2575", "1.075 / 1.074", "0.732 / 0.725"
   "ss_hot", "MP3", "5.159 / 5.147", "42.39 / 42.33", "0.1923 / 0.192", "1.075 / 1.074", "1.943 / 1.939"
   "ss_hot", "MBH", "5.159 / 5.376", "49.62 / 50.95", "0.1656 / 0.1698", "0.8533 / 0.8574", "0.700 / 0.702"
   "ss_hot", "MN4", "5.256 / 5.475", "50.45 / 51.79", "0.0891 / 0.09229", "0.8533 / 0.8574", "1.537 / 1.526"
   "ss_hot", "MR7", "5.256 / 5.475", "52.52 / 54.33", "1.553 / 1.603", "1.02 / 1.026", "0.849 / 0.851"
   "ss_hot", "MR5", "5.256 / 5.475", "19.43 / 19.69", "7.007 / 7.293", "1.309 / 1.318", "-0.083 / -0.088"
   "ss_hot", "M9", "157.1 / 163.7", "1534 / 1574", "10.29 / 10.66", "1.029 / 1.033", "1.313 / 1.309"
   "ss_hot", "M10", "157.1 / 163.7", "1509 / 1550", "2.912 / 3.008", "0.8533 / 0.8574", "1.347 / 1.344"
   "ff_cold", "M1", "14.18 / 14.18", "323.2 / 319.8", "3.066 / 2.93", "0.6461 / 0.6459", "0.161 / 0.162"
   "ff_cold", "M2", "14.18 / 14.18", "323.2 / 319.9", "3.066 / 2.967", "0.6461 / 0.6459", "0.161 / 0.159"
   "ff_cold", "M3", "14.18 / 14.18", "313.8 / 305.4", "9.491 / 9.251", "0.8087 / 0.8085", "1.070 / 1.071"
   "ff_cold", "M4", "14.18 / 14.18", "313.8 / 306", "9.491 / 9.67", "0.8087 / 0.8111", "1.070 / 0.988"
   "ff_cold", "M5", "14.18 / 14.18", "279.6 / 276.5", "3.585 / 3.503", "1.106 / 1.105", "0.177 / 0.177"
   "ff_cold", "M6", "14.18 / 14.18", "279.6 / 276.6", "3.585 / 3.482", "1.106 / 1.105", "0.177 / 0.179"
   "ff_cold", "M7", "14.18 / 14.18", "175.1 / 174.8", "6.061 / 6.018", "1.184 / 1.184", "0.728 / 0.727"
   "ff_cold", "M8", "14.18 / 14.18", "175.1 / 175.8", "6.061 / 5.824", "1.184 / 1.182", "0.728 / 0.811"
   "ff_cold", "MB0", "5 / 5", "85.43 / 85.08", "0.4633 / 0.4604", "0.6957 / 0.6954", "0.598 / 0.598"
   "ff_cold", "M0", "33.15 / 33.15", "571.5 / 569.4", "7.217 / 6.861", "0.6957 / 0.6954", "0.135 / 0.133"
   "ff_cold", "MN0", "4.736 / 4.737", "81.67 / 81.38", "1.02 / 0.9698", "0.6957 / 0.6954", "0.136 / 0.134"
   "ff_cold", "M0C", "33.15 / 33.15", "635.8 / 668.9", "1.392 / 1.408", "0.9753 / 0.9787", "0.852 / 0.853"
   "ff_cold", "MN0C", "4.736 / 4.737", "91.27 / 95.59", "0.1256 / 0.1292", "0.9741 / 0.9773", "2.068 / 2.070"
   "ff_cold", "MR0C", "5.038 / 5.038", "95.25 / 100.2", "0.2012 / 0.2028", "0.9774 / 0.9809", "0.907 / 0.908"
   "ff_cold", "MR0", "5.038 / 5.038", "10.14 / 10.04", "15.48 / 15.71", "1.208 / 1.209", "-0.272 / -0.276"
   "ff_cold", "MR3", "4.786 / 4.787", "105.9 / 103.8", "3.761 / 3.692", "0.8188 / 0.8187", "0.776 / 0.776"
   "ff_cold", "MR1", "4.786 / 4.787", "15.08 / 15", "12.96 / 12.88", "1.037 / 1.037", "-0.147 / -0.148"
   "ff_cold", "MPD", "4.736 / 4.737", "54.68 / 54.62", "0.2813 / 0.2805", "1.229 / 1.229", "1.093 / 1.093"
   "ff_cold", "MP1", "5.038 / 5.038", "57.02 / 56.96", "0.2467 / 0.2461", "1.229 / 1.229", "2.256 / 2.255"
   "ff_cold", "MP2", "4.786 / 4.787", "55.08 / 55.02", "0.2721 / 0.2713", "1.229 / 1.229", "1.273 / 1.273"
   "ff_cold", "MP3", "5.103 / 5.104", "57.51 / 57.44", "0.2431 / 0.2426", "1.229 / 1.229", "2.523 / 2.523"
   "ff_cold", "MBH", "5.103 / 5.104", "80.36 / 80", "0.1861 / 0.1832", "0.9416 / 0.9411", "0.848 / 0.848"
   "ff_cold", "MN4", "5.267 / 5.267", "82.36 / 81.99", "0.11 / 0.109", "0.9416 / 0.9411", "2.070 / 2.071"
   "ff_cold", "MR7", "5.267 / 5.267", "72.94 / 73.45", "2.173 / 2.175", "1.157 / 1.158", "1.049 / 1.049"
   "ff_cold", "MR5", "5.267 / 5.267", "30.74 / 30.9", "3.052 / 2.771", "1.436 / 1.435", "0.012 / 0.010"
   "ff_cold", "M9", "156.8 / 156.8", "2182 / 2175", "10.41 / 10.29", "1.191 / 1.19", "1.679 / 1.679"
   "ff_cold", "M10", "156.8 / 156.8", "2457 / 2446", "3.604 / 3.57", "0.9416 / 0.9411", "1.707 / 1.707"
   "ss_cold", "M1", "14.27 / 14.29", "321.4 / 318.7", "4.567 / 4.032", "0.6796 / 0.6793", "0.111 / 0.112"
   "ss_cold", "M2", "14.27 / 14.31", "321.4 / 318.8", "4.567 / 4.302", "0.6796 / 0.6794", "0.111 / 0.105"
   "ss_cold", "M3", "14.27 / 14.29", "325.1 / 316.7", "13.45 / 13.1", "0.939 / 0.939", "0.412 / 0.412"
   "ss_cold", "M4", "14.27 / 14.31", "325.1 / 319.7", "13.45 / 15.94", "0.939 / 0.9454", "0.412 / 0.269"
   "ss_cold", "M5", "14.27 / 14.29", "278.1 / 274.6", "5.312 / 4.715", "1.14 / 1.139", "0.107 / 0.108"
   "ss_cold", "M6", "14.27 / 14.31", "278.1 / 275", "5.312 / 4.605", "1.14 / 1.139", "0.107 / 0.111"
   "ss_cold", "M7", "14.27 / 14.29", "167.2 / 171.3", "4.847 / 4.894", "1.28 / 1.284", "0.827 / 0.824"
   "ss_cold", "M8", "14.27 / 14.31", "167.2 / 172.8", "4.847 / 4.644", "1.28 / 1.28", "0.827 / 0.969"
   "ss_cold", "MB0", "5 / 5", "84.27 / 84.04", "0.449 / 0.4467", "0.7286 / 0.7283", "0.630 / 0.630"
   "ss_cold", "M0", "33.08 / 33.1", "563 / 562.1", "7.114 / 6.619", "0.7286 / 0.7283", "0.135 / 0.135"
   "ss_cold", "MN0", "4.726 / 4.73", "80.44 / 80.31", "1.012 / 0.942", "0.7286 / 0.7283", "0.135 / 0.136"
   "ss_cold", "M0C", "33.08 / 33.1", "632.6 / 660", "1.156 / 1.166", "1.047 / 1.051", "0.916 / 0.914"
   "ss_cold", "MN0C", "4.726 / 4.73", "90.59 / 94.34", "0.1301 / 0.1323", "1.047 / 1.051", "1.379 / 1.378"
   "ss_cold", "MR0C", "4.83 / 4.907", "91.67 / 96.95", "0.1608 / 0.1641", "1.048 / 1.052", "0.976 / 0.979"
   "ss_cold", "MR0", "4.83 / 4.907", "8.967 / 8.983", "15.02 / 15.29", "1.281 / 1.285", "-0.299 / -0.303"
   "ss_cold", "MR3", "4.535 / 4.499", "100 / 97.74", "3.001 / 2.94", "0.9207 / 0.9203", "0.877 / 0.877"
   "ss_cold", "MR1", "4.535 / 4.499", "12.04 / 11.94", "15.6 / 15.31", "1.119 / 1.119", "-0.202 / -0.199"
   "ss_cold", "MPD", "4.726 / 4.688", "53.47 / 53.09", "0.2674 / 0.2646", "1.316 / 1.315", "1.177 / 1.177"
   "ss_cold", "MP1", "4.83 / 4.791", "54.28 / 53.89", "0.2518 / 0.2495", "1.316 / 1.315", "1.580 / 1.576"
   "ss_cold", "MP2", "4.535 / 4.499", "51.86 / 51.49", "0.3363 / 0.3311", "1.316 / 1.315", "0.522 / 0.522"
   "ss_cold", "MP3", "4.897 / 4.858", "54.79 / 54.4", "0.245 / 0.2427", "1.316 / 1.315", "1.850 / 1.849"
   "ss_cold", "MBH", "4.897 / 5.048", "76.84 / 77.99", "0.1467 / 0.1481", "1.011 / 1.012", "0.916 / 0.917"
   "ss_cold", "MN4", "4.962 / 5.113", "77.65 / 78.8", "0.1094 / 0.1108", "1.011 / 1.012", "1.442 / 1.436"
   "ss_cold", "MR7", "4.962 / 5.113", "67.55 / 70.43", "1.669 / 1.727", "1.252 / 1.256", "1.144 / 1.146"
   "ss_cold", "MR5", "4.962 / 5.113", "25.08 / 25.26", "9.272 / 9.593", "1.464 / 1.469", "-0.062 / -0.066"
   "ss_cold", "M9", "150 / 154.5", "2024 / 2056", "13.73 / 13.94", "1.285 / 1.287", "0.974 / 0.972"
   "ss_cold", "M10", "150 / 154.5", "2343 / 2377", "2.925 / 2.961", "1.011 / 1.012", "1.806 / 1.805"

.. csv-table::
   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)"

   "tt", "107 / 107.2", "20.58 / 18.62", "80.49 / 82.55"
   "ss_hot", "103.2 / 104.1", "14.7 / 13.72", "81.97 / 85.42"
   "ff_cold", "108.6 / 108.8", "27.21 / 24.06", "77.69 / 78.61"
