.. written by `python3 -m kurstack agree build/opamp33/sizing.json`: predicted / ngspice, each device's figures summed over its fingers

.. csv-table::
   :header: "point", "device", "id (uA)", "gm (uS)", "gds (uS)", "vgs (V)", "vds - vdsat (V)"

   "tt", "supply", "215.5 / 221.3", "", "", "", ""
   "tt", "M1", "14.51 / 14.59", "277.3 / 275.4", "2.183 / 2.114", "0.618 / 0.618", "0.215 / 0.222"
   "tt", "M2", "14.51 / 14.61", "277.3 / 275.6", "2.183 / 2.143", "0.618 / 0.6181", "0.215 / 0.217"
   "tt", "M3", "14.51 / 14.9", "250.8 / 253.4", "8.741 / 8.871", "0.7817 / 0.7835", "0.911 / 0.903"
   "tt", "M4", "14.51 / 14.91", "250.8 / 254.9", "8.741 / 9.536", "0.7817 / 0.7882", "0.911 / 0.773"
   "tt", "M5", "14.51 / 14.9", "228.9 / 234.2", "3.45 / 3.494", "0.9999 / 1.001", "0.157 / 0.157"
   "tt", "M6", "14.51 / 14.91", "228.9 / 234.4", "3.45 / 3.447", "0.9999 / 1.001", "0.157 / 0.161"
   "tt", "M7", "14.51 / 14.9", "151.4 / 153.5", "5.499 / 5.575", "1.144 / 1.147", "0.596 / 0.594"
   "tt", "M8", "14.51 / 14.91", "151.4 / 155.2", "5.499 / 5.207", "1.144 / 1.143", "0.596 / 0.725"
   "tt", "MB0", "5 / 5.128", "72.53 / 73.69", "0.391 / 0.3969", "0.6763 / 0.6779", "0.552 / 0.553"
   "tt", "M0", "33.86 / 34.78", "493.9 / 502.7", "4.459 / 4.3", "0.6763 / 0.6779", "0.198 / 0.208"
   "tt", "MN0", "4.838 / 4.969", "70.57 / 71.82", "0.6333 / 0.6109", "0.6763 / 0.6779", "0.199 / 0.210"
   "tt", "M0C", "33.86 / 34.78", "579.7 / 552.8", "1.799 / 1.649", "0.9732 / 0.9769", "0.616 / 0.606"
   "tt", "MN0C", "4.838 / 4.969", "83.29 / 79.16", "0.1279 / 0.1204", "0.9716 / 0.9753", "1.709 / 1.697"
   "tt", "MR0C", "5.033 / 5.292", "85.14 / 82.95", "0.1962 / 0.1836", "0.9746 / 0.9794", "0.879 / 0.885"
   "tt", "MR0", "5.033 / 5.292", "8.449 / 8.7", "10.32 / 10.4", "1.295 / 1.31", "-0.298 / -0.301"
   "tt", "MR3", "4.841 / 4.97", "84.55 / 85.09", "3.237 / 3.258", "0.7884 / 0.7897", "0.731 / 0.732"
   "tt", "MR1", "4.841 / 4.97", "12.95 / 13.11", "8.676 / 8.549", "1.082 / 1.09", "-0.149 / -0.149"
   "tt", "MPD", "4.838 / 4.969", "47.31 / 48.06", "0.2553 / 0.2599", "1.174 / 1.176", "1.009 / 1.009"
   "tt", "MP1", "5.033 / 5.165", "48.66 / 49.4", "0.2225 / 0.2268", "1.174 / 1.176", "1.840 / 1.822"
   "tt", "MP2", "4.841 / 4.97", "47.33 / 48.06", "0.2545 / 0.2598", "1.174 / 1.176", "1.021 / 1.010"
   "tt", "MP3", "5.117 / 5.253", "49.21 / 49.97", "0.2152 / 0.2189", "1.174 / 1.176", "2.222 / 2.218"
   "tt", "MBH", "5.117 / 5.253", "64.08 / 64.98", "0.1698 / 0.1714", "0.9125 / 0.9142", "0.795 / 0.795"
   "tt", "MN4", "5.239 / 5.376", "65.35 / 66.25", "0.09794 / 0.09929", "0.9125 / 0.9142", "1.792 / 1.787"
   "tt", "MR7", "5.239 / 5.376", "63.6 / 63.98", "1.85 / 1.85", "1.112 / 1.114", "0.976 / 0.977"
   "tt", "MR5", "5.239 / 5.376", "24.69 / 25.09", "5.264 / 5.14", "1.39 / 1.393", "-0.036 / -0.037"
   "tt", "M9", "156.4 / 160.5", "1852 / 1879", "10.18 / 10.33", "1.133 / 1.135", "1.500 / 1.499"
   "tt", "M10", "156.4 / 160.5", "1953 / 1980", "3.203 / 3.243", "0.9125 / 0.9142", "1.532 / 1.531"
   "ss_hot", "supply", "217.1 / 227.6", "", "", "", ""
   "ss_hot", "M1", "14.81 / 14.66", "222.6 / 220.5", "1.543 / 1.5", "0.5745 / 0.5737", "0.309 / 0.320"
   "ss_hot", "M2", "14.81 / 14.69", "222.6 / 220.8", "1.543 / 1.52", "0.5745 / 0.5739", "0.309 / 0.312"
   "ss_hot", "M3", "14.81 / 15.04", "196.1 / 197.3", "7.893 / 7.992", "0.718 / 0.7196", "0.736 / 0.724"
   "ss_hot", "M4", "14.81 / 15.06", "196.1 / 199.1", "7.893 / 9.078", "0.718 / 0.7277", "0.736 / 0.536"
   "ss_hot", "M5", "14.81 / 15.04", "192.2 / 193.3", "3.636 / 3.44", "0.8392 / 0.8399", "0.140 / 0.147"
   "ss_hot", "M6", "14.81 / 15.06", "192.2 / 193.6", "3.636 / 3.352", "0.8392 / 0.8399", "0.140 / 0.153"
   "ss_hot", "M7", "14.81 / 15.04", "127.8 / 128.7", "5.404 / 5.475", "1.064 / 1.067", "0.387 / 0.378"
   "ss_hot", "M8", "14.81 / 15.06", "127.8 / 131.1", "5.404 / 4.737", "1.064 / 1.061", "0.387 / 0.570"
   "ss_hot", "MB0", "5 / 5.072", "59.27 / 59.76", "0.3382 / 0.3406", "0.647 / 0.6481", "0.486 / 0.486"
   "ss_hot", "M0", "34.53 / 35.06", "410.1 / 414", "2.964 / 2.907", "0.647 / 0.6481", "0.304 / 0.316"
   "ss_hot", "MN0", "4.933 / 5.01", "58.6 / 59.15", "0.4217 / 0.4136", "0.647 / 0.6481", "0.307 / 0.319"
   "ss_hot", "M0C", "34.53 / 35.06", "432 / 428.6", "3.1 / 2.9", "0.948 / 0.9524", "0.337 / 0.325"
   "ss_hot", "MN0C", "4.933 / 5.01", "62.21 / 61.64", "0.1167 / 0.1144", "0.9457 / 0.9502", "1.336 / 1.322"
   "ss_hot", "MR0C", "5.048 / 5.256", "63.18 / 63.88", "0.1667 / 0.163", "0.948 / 0.954", "0.824 / 0.830"
   "ss_hot", "MR0", "5.048 / 5.256", "6.847 / 6.99", "6.366 / 6.428", "1.413 / 1.43", "-0.308 / -0.311"
   "ss_hot", "MR3", "4.899 / 4.963", "64.92 / 65.38", "2.761 / 2.777", "0.7213 / 0.7221", "0.642 / 0.643"
   "ss_hot", "MR1", "4.899 / 4.963", "10.97 / 10.95", "4.976 / 4.796", "1.139 / 1.15", "-0.119 / -0.117"
   "ss_hot", "MPD", "4.933 / 4.998", "41.01 / 41.33", "0.2418 / 0.2439", "1.075 / 1.076", "0.871 / 0.871"
   "ss_hot", "MP1", "5.048 / 5.109", "41.73 / 42.03", "0.2092 / 0.2119", "1.075 / 1.076", "1.383 / 1.364"
   "ss_hot", "MP2", "4.899 / 4.959", "40.78 / 41.07", "0.2575 / 0.2615", "1.075 / 1.076", "0.732 / 0.718"
   "ss_hot", "MP3", "5.159 / 5.224", "42.39 / 42.71", "0.1923 / 0.1941", "1.075 / 1.076", "1.943 / 1.936"
   "ss_hot", "MBH", "5.159 / 5.456 (miss)", "49.62 / 51.45", "0.1656 / 0.1719", "0.8533 / 0.8589", "0.700 / 0.702"
   "ss_hot", "MN4", "5.256 / 5.555 (miss)", "50.46 / 52.3", "0.08913 / 0.09356", "0.8533 / 0.8589", "1.537 / 1.521"
   "ss_hot", "MR7", "5.256 / 5.555 (miss)", "53.29 / 54.88", "1.578 / 1.622", "1.022 / 1.028", "0.849 / 0.852"
   "ss_hot", "MR5", "5.256 / 5.555 (miss)", "19.35 / 19.81", "7.133 / 7.384", "1.31 / 1.322", "-0.085 / -0.089"
   "ss_hot", "M9", "157.2 / 166.1 (miss)", "1534 / 1590", "10.3 / 10.81", "1.029 / 1.035", "1.313 / 1.308"
   "ss_hot", "M10", "157.2 / 166.1 (miss)", "1509 / 1565", "2.912 / 3.046", "0.8533 / 0.8589", "1.347 / 1.343"
   "ff_cold", "supply", "215.1 / 225.5", "", "", "", ""
   "ff_cold", "M1", "14.18 / 14.6", "323.2 / 327.3", "3.066 / 2.923", "0.6461 / 0.6471", "0.161 / 0.168"
   "ff_cold", "M2", "14.18 / 14.61", "323.2 / 327.5", "3.066 / 2.958", "0.6461 / 0.6471", "0.161 / 0.165"
   "ff_cold", "M3", "14.18 / 14.87", "313.8 / 319.4", "9.491 / 9.704", "0.8087 / 0.811", "1.070 / 1.062"
   "ff_cold", "M4", "14.18 / 14.88", "313.8 / 320.1", "9.491 / 10.15", "0.8087 / 0.8136", "1.070 / 0.979"
   "ff_cold", "M5", "14.18 / 14.87", "279.6 / 287.8", "3.585 / 3.645", "1.105 / 1.108", "0.177 / 0.178"
   "ff_cold", "M6", "14.18 / 14.88", "279.6 / 288", "3.585 / 3.622", "1.105 / 1.108", "0.177 / 0.180"
   "ff_cold", "M7", "14.18 / 14.87", "175.3 / 180", "6.071 / 6.251", "1.185 / 1.188", "0.728 / 0.724"
   "ff_cold", "M8", "14.18 / 14.88", "175.3 / 181.1", "6.071 / 6.044", "1.185 / 1.186", "0.728 / 0.809"
   "ff_cold", "MB0", "5 / 5.226", "85.43 / 87.58", "0.4633 / 0.4743", "0.6957 / 0.698", "0.598 / 0.599"
   "ff_cold", "M0", "33.15 / 34.77", "571.5 / 588.3", "7.219 / 6.41", "0.6957 / 0.698", "0.135 / 0.149"
   "ff_cold", "MN0", "4.737 / 4.969", "81.67 / 84.07", "1.017 / 0.9077", "0.6957 / 0.698", "0.137 / 0.150"
   "ff_cold", "M0C", "33.15 / 34.77", "692.2 / 694.9", "1.533 / 1.492", "0.9807 / 0.9869", "0.849 / 0.833"
   "ff_cold", "MN0C", "4.737 / 4.969", "98.59 / 99.35", "0.1353 / 0.1348", "0.9791 / 0.9855", "2.066 / 2.046"
   "ff_cold", "MR0C", "5.037 / 5.498 (miss)", "103.9 / 107.1", "0.221 / 0.2169", "0.9831 / 0.9907", "0.909 / 0.916"
   "ff_cold", "MR0", "5.037 / 5.498 (miss)", "10.01 / 10.56", "15.58 / 15.78", "1.213 / 1.234", "-0.277 / -0.280"
   "ff_cold", "MR3", "4.786 / 5.017", "105.9 / 108.4", "3.761 / 3.844", "0.8188 / 0.8208", "0.776 / 0.777"
   "ff_cold", "MR1", "4.786 / 5.017", "15.08 / 15.46", "12.96 / 12.91", "1.037 / 1.046", "-0.147 / -0.148"
   "ff_cold", "MPD", "4.737 / 4.969", "54.68 / 56.23", "0.2813 / 0.2898", "1.229 / 1.233", "1.093 / 1.094"
   "ff_cold", "MP1", "5.037 / 5.272", "57.02 / 58.55", "0.2468 / 0.2543", "1.229 / 1.233", "2.251 / 2.227"
   "ff_cold", "MP2", "4.786 / 5.017", "55.08 / 56.61", "0.2721 / 0.2808", "1.229 / 1.233", "1.273 / 1.262"
   "ff_cold", "MP3", "5.103 / 5.345", "57.51 / 59.08", "0.2431 / 0.2502", "1.229 / 1.233", "2.523 / 2.517"
   "ff_cold", "MBH", "5.103 / 5.345", "80.36 / 82.42", "0.1861 / 0.1901", "0.9416 / 0.9441", "0.848 / 0.849"
   "ff_cold", "MN4", "5.267 / 5.514", "82.37 / 84.44", "0.1101 / 0.1129", "0.9416 / 0.9441", "2.070 / 2.062"
   "ff_cold", "MR7", "5.267 / 5.514", "74.59 / 75.74", "2.228 / 2.25", "1.159 / 1.162", "1.049 / 1.051"
   "ff_cold", "MR5", "5.267 / 5.514", "30.66 / 31.51", "3.167 / 2.966", "1.437 / 1.443", "0.010 / 0.007"
   "ff_cold", "M9", "156.8 / 164.2", "2182 / 2237", "10.41 / 10.71", "1.191 / 1.193", "1.679 / 1.677"
   "ff_cold", "M10", "156.8 / 164.2", "2457 / 2519", "3.605 / 3.694", "0.9416 / 0.9441", "1.707 / 1.705"
   "ss_cold", "M1", "14.27 / 14.45", "321.4 / 321.6", "4.567 / 3.959", "0.6796 / 0.6798", "0.111 / 0.115"
   "ss_cold", "M2", "14.27 / 14.47", "321.4 / 321.7", "4.567 / 4.215", "0.6796 / 0.6799", "0.111 / 0.108"
   "ss_cold", "M3", "14.27 / 14.64", "325.1 / 323.7", "13.45 / 13.43", "0.939 / 0.9402", "0.412 / 0.408"
   "ss_cold", "M4", "14.27 / 14.65", "325.1 / 326.8", "13.45 / 16.41", "0.939 / 0.9466", "0.412 / 0.265"
   "ss_cold", "M5", "14.27 / 14.64", "278 / 280.1", "5.513 / 4.785", "1.14 / 1.141", "0.104 / 0.109"
   "ss_cold", "M6", "14.27 / 14.65", "278 / 280.4", "5.513 / 4.675", "1.14 / 1.141", "0.104 / 0.112"
   "ss_cold", "M7", "14.27 / 14.64", "173.3 / 173.7", "5.076 / 4.985", "1.284 / 1.286", "0.827 / 0.822"
   "ss_cold", "M8", "14.27 / 14.65", "173.3 / 175.2", "5.076 / 4.728", "1.284 / 1.283", "0.827 / 0.968"
   "ss_cold", "MB0", "5 / 5.109", "84.27 / 85.23", "0.449 / 0.4531", "0.7286 / 0.7296", "0.630 / 0.630"
   "ss_cold", "M0", "33.08 / 33.89", "563 / 571.3", "7.097 / 6.329", "0.7286 / 0.7296", "0.135 / 0.145"
   "ss_cold", "MN0", "4.727 / 4.842", "80.45 / 81.62", "1.008 / 0.901", "0.7286 / 0.7296", "0.136 / 0.145"
   "ss_cold", "M0C", "33.08 / 33.89", "676.8 / 672.5", "1.243 / 1.199", "1.052 / 1.056", "0.913 / 0.902"
   "ss_cold", "MN0C", "4.727 / 4.842", "96.6 / 96.14", "0.1387 / 0.1355", "1.051 / 1.055", "1.376 / 1.365"
   "ss_cold", "MR0C", "4.829 / 5.123 (miss)", "98.44 / 100.2", "0.1731 / 0.1696", "1.053 / 1.058", "0.979 / 0.983"
   "ss_cold", "MR0", "4.829 / 5.123 (miss)", "8.87 / 9.2", "15.07 / 15.2", "1.286 / 1.3", "-0.303 / -0.305"
   "ss_cold", "MR3", "4.535 / 4.606", "100 / 99.9", "3.001 / 2.999", "0.9207 / 0.9214", "0.877 / 0.878"
   "ss_cold", "MR1", "4.535 / 4.606", "12.04 / 12.14", "15.6 / 15.32", "1.119 / 1.123", "-0.202 / -0.199"
   "ss_cold", "MPD", "4.727 / 4.8", "53.47 / 53.86", "0.2674 / 0.2689", "1.316 / 1.317", "1.177 / 1.177"
   "ss_cold", "MP1", "4.829 / 4.9", "54.27 / 54.63", "0.252 / 0.2539", "1.316 / 1.317", "1.575 / 1.560"
   "ss_cold", "MP2", "4.535 / 4.605", "51.86 / 52.22", "0.3363 / 0.3383", "1.316 / 1.317", "0.522 / 0.516"
   "ss_cold", "MP3", "4.898 / 4.971", "54.79 / 55.17", "0.245 / 0.2465", "1.316 / 1.317", "1.850 / 1.847"
   "ss_cold", "MBH", "4.898 / 5.165 (miss)", "76.85 / 79.14", "0.1467 / 0.1508", "1.011 / 1.013", "0.916 / 0.918"
   "ss_cold", "MN4", "4.962 / 5.231 (miss)", "77.66 / 79.95", "0.1094 / 0.113", "1.011 / 1.013", "1.441 / 1.431"
   "ss_cold", "MR7", "4.962 / 5.231 (miss)", "70.1 / 71.5", "1.742 / 1.757", "1.255 / 1.259", "1.145 / 1.147"
   "ss_cold", "MR5", "4.962 / 5.231 (miss)", "24.85 / 25.5", "9.624 / 9.776", "1.465 / 1.473", "-0.065 / -0.067"
   "ss_cold", "M9", "150 / 158.1 (miss)", "2024 / 2084", "13.73 / 14.24", "1.285 / 1.288", "0.974 / 0.971"
   "ss_cold", "M10", "150 / 158.1 (miss)", "2343 / 2412", "2.925 / 3.011", "1.011 / 1.013", "1.806 / 1.804"

.. csv-table::
   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)"

   "tt", "105.4 / 105.5", "20.53 / 18.56", "75.37 / 70.17"
   "ss_hot", "101.5 / 102.1", "14.68 / 13.54", "78.42 / 74.22"
   "ff_cold", "107.3 / 107.2", "27.05 / 24.37", "70.63 / 65.98"
