.. written by `python3 -m kurstack agree build/opamp33/sizing.json`: predicted / ngspice, each device's figures summed over its fingers

.. csv-table::
   :header: "point", "device", "id (uA)", "gm (uS)", "gds (uS)", "vgs (V)", "vds - vdsat (V)"

   "tt", "supply", "220.6 / 225.8", "", "", "", ""
   "tt", "M1", "14.51 / 14.51", "277.3 / 274.2", "2.183 / 2.11", "0.618 / 0.6178", "0.215 / 0.221"
   "tt", "M2", "14.51 / 14.53", "277.3 / 274.4", "2.183 / 2.138", "0.618 / 0.6179", "0.215 / 0.216"
   "tt", "M3", "14.51 / 14.82", "250.8 / 252.1", "8.741 / 8.826", "0.7817 / 0.7832", "0.911 / 0.904"
   "tt", "M4", "14.51 / 14.83", "250.8 / 253.6", "8.741 / 9.486", "0.7817 / 0.7879", "0.911 / 0.774"
   "tt", "M5", "14.51 / 14.82", "228.9 / 233.2", "3.45 / 3.48", "0.9999 / 1.001", "0.157 / 0.157"
   "tt", "M6", "14.51 / 14.83", "228.9 / 233.4", "3.45 / 3.433", "0.9999 / 1.001", "0.157 / 0.160"
   "tt", "M7", "14.51 / 14.82", "151.4 / 153.1", "5.499 / 5.551", "1.144 / 1.146", "0.596 / 0.594"
   "tt", "M8", "14.51 / 14.83", "151.4 / 154.7", "5.499 / 5.185", "1.144 / 1.142", "0.596 / 0.726"
   "tt", "MB0", "5 / 5.104", "72.53 / 73.47", "0.391 / 0.3956", "0.6763 / 0.6776", "0.552 / 0.553"
   "tt", "M0", "33.86 / 34.6", "493.9 / 500.8", "4.459 / 4.353", "0.6763 / 0.6776", "0.198 / 0.204"
   "tt", "MN0", "4.838 / 4.943", "70.57 / 71.56", "0.6333 / 0.6184", "0.6763 / 0.6776", "0.199 / 0.205"
   "tt", "M0C", "33.86 / 34.6", "579.7 / 550.3", "1.799 / 1.628", "0.9732 / 0.975", "0.616 / 0.611"
   "tt", "MN0C", "4.838 / 4.943", "83.29 / 78.81", "0.1279 / 0.1196", "0.9716 / 0.9734", "1.709 / 1.702"
   "tt", "MR0C", "5.033 / 5.191", "85.14 / 81.71", "0.1962 / 0.1809", "0.9746 / 0.9769", "0.879 / 0.883"
   "tt", "MR0", "5.033 / 5.191", "8.449 / 8.606", "10.32 / 10.36", "1.295 / 1.303", "-0.298 / -0.299"
   "tt", "MR3", "4.841 / 4.944", "84.55 / 84.68", "3.237 / 3.244", "0.7884 / 0.7895", "0.731 / 0.732"
   "tt", "MR1", "4.841 / 4.944", "12.95 / 13.07", "8.676 / 8.546", "1.082 / 1.089", "-0.149 / -0.149"
   "tt", "MPD", "4.838 / 4.943", "47.31 / 47.91", "0.2553 / 0.2589", "1.174 / 1.176", "1.009 / 1.009"
   "tt", "MP1", "5.033 / 5.14", "48.66 / 49.25", "0.2225 / 0.2258", "1.174 / 1.176", "1.840 / 1.829"
   "tt", "MP2", "4.841 / 4.944", "47.33 / 47.92", "0.2545 / 0.2588", "1.174 / 1.176", "1.021 / 1.011"
   "tt", "MP3", "5.117 / 5.226", "49.21 / 49.82", "0.2152 / 0.2182", "1.174 / 1.176", "2.222 / 2.219"
   "tt", "MBH", "5.117 / 5.226", "64.08 / 64.76", "0.1698 / 0.1707", "0.9125 / 0.9138", "0.795 / 0.795"
   "tt", "MN4", "5.239 / 5.349", "65.35 / 66.03", "0.09794 / 0.09887", "0.9125 / 0.9138", "1.792 / 1.789"
   "tt", "MP4", "5.117 / 5.226", "49.21 / 49.82", "0.2152 / 0.2182", "1.174 / 1.176", "2.222 / 2.219"
   "tt", "MBP", "5.117 / 5.226", "64.08 / 64.76", "0.1698 / 0.1707", "0.9125 / 0.9138", "0.795 / 0.795"
   "tt", "MR7", "5.239 / 5.349", "63.6 / 63.76", "1.85 / 1.843", "1.112 / 1.113", "0.976 / 0.977"
   "tt", "MR5", "5.239 / 5.349", "24.69 / 25.04", "5.264 / 5.11", "1.39 / 1.392", "-0.036 / -0.037"
   "tt", "M9", "156.4 / 159.7", "1852 / 1873", "10.18 / 10.29", "1.133 / 1.134", "1.500 / 1.499"
   "tt", "M10", "156.4 / 159.7", "1953 / 1973", "3.203 / 3.23", "0.9125 / 0.9138", "1.532 / 1.531"
   "ss_hot", "supply", "222.2 / 233.8", "", "", "", ""
   "ss_hot", "M1", "14.81 / 14.69", "222.6 / 220.8", "1.543 / 1.501", "0.5745 / 0.5738", "0.309 / 0.321"
   "ss_hot", "M2", "14.81 / 14.71", "222.6 / 221.1", "1.543 / 1.522", "0.5745 / 0.574", "0.309 / 0.312"
   "ss_hot", "M3", "14.81 / 15.06", "196.1 / 197.6", "7.893 / 8.005", "0.718 / 0.7197", "0.736 / 0.724"
   "ss_hot", "M4", "14.81 / 15.08", "196.1 / 199.4", "7.893 / 9.095", "0.718 / 0.7278", "0.736 / 0.535"
   "ss_hot", "M5", "14.81 / 15.06", "192.2 / 193.6", "3.636 / 3.444", "0.8392 / 0.8401", "0.140 / 0.148"
   "ss_hot", "M6", "14.81 / 15.08", "192.2 / 193.8", "3.636 / 3.355", "0.8392 / 0.8401", "0.140 / 0.153"
   "ss_hot", "M7", "14.81 / 15.06", "127.8 / 128.8", "5.404 / 5.484", "1.064 / 1.067", "0.387 / 0.378"
   "ss_hot", "M8", "14.81 / 15.08", "127.8 / 131.3", "5.404 / 4.743", "1.064 / 1.061", "0.387 / 0.570"
   "ss_hot", "MB0", "5 / 5.081", "59.27 / 59.84", "0.3382 / 0.341", "0.647 / 0.6482", "0.486 / 0.487"
   "ss_hot", "M0", "34.53 / 35.12", "410.1 / 414.4", "2.964 / 2.92", "0.647 / 0.6482", "0.304 / 0.315"
   "ss_hot", "MN0", "4.933 / 5.018", "58.6 / 59.21", "0.4217 / 0.4155", "0.647 / 0.6482", "0.307 / 0.317"
   "ss_hot", "M0C", "34.53 / 35.12", "432 / 429.1", "3.1 / 2.888", "0.948 / 0.9521", "0.337 / 0.326"
   "ss_hot", "MN0C", "4.933 / 5.018", "62.21 / 61.72", "0.1167 / 0.1144", "0.9457 / 0.9498", "1.336 / 1.323"
   "ss_hot", "MR0C", "5.048 / 5.235", "63.18 / 63.67", "0.1667 / 0.1625", "0.948 / 0.9533", "0.824 / 0.829"
   "ss_hot", "MR0", "5.048 / 5.235", "6.847 / 6.976", "6.366 / 6.422", "1.413 / 1.428", "-0.308 / -0.311"
   "ss_hot", "MR3", "4.899 / 4.971", "64.92 / 65.48", "2.761 / 2.78", "0.7213 / 0.7223", "0.642 / 0.643"
   "ss_hot", "MR1", "4.899 / 4.971", "10.97 / 10.96", "4.976 / 4.796", "1.139 / 1.151", "-0.119 / -0.117"
   "ss_hot", "MPD", "4.933 / 5.006", "41.01 / 41.37", "0.2418 / 0.2442", "1.075 / 1.076", "0.871 / 0.871"
   "ss_hot", "MP1", "5.048 / 5.118", "41.73 / 42.07", "0.2092 / 0.2121", "1.075 / 1.076", "1.383 / 1.366"
   "ss_hot", "MP2", "4.899 / 4.967", "40.78 / 41.11", "0.2575 / 0.2619", "1.075 / 1.076", "0.732 / 0.717"
   "ss_hot", "MP3", "5.159 / 5.233", "42.39 / 42.75", "0.1923 / 0.1943", "1.075 / 1.076", "1.943 / 1.936"
   "ss_hot", "MBH", "5.159 / 5.465 (miss)", "49.62 / 51.51", "0.1656 / 0.1721", "0.8533 / 0.8591", "0.700 / 0.702"
   "ss_hot", "MN4", "5.256 / 5.564 (miss)", "50.46 / 52.35", "0.08913 / 0.0937", "0.8533 / 0.8591", "1.537 / 1.521"
   "ss_hot", "MP4", "5.159 / 5.233", "42.39 / 42.75", "0.1923 / 0.1943", "1.075 / 1.076", "1.943 / 1.936"
   "ss_hot", "MBP", "5.159 / 5.465 (miss)", "49.62 / 51.51", "0.1656 / 0.1721", "0.8533 / 0.8591", "0.700 / 0.702"
   "ss_hot", "MR7", "5.256 / 5.564 (miss)", "53.29 / 54.93", "1.578 / 1.624", "1.022 / 1.028", "0.849 / 0.852"
   "ss_hot", "MR5", "5.256 / 5.564 (miss)", "19.35 / 19.82", "7.133 / 7.394", "1.31 / 1.322", "-0.085 / -0.089"
   "ss_hot", "M9", "157.2 / 166.4 (miss)", "1534 / 1591", "10.3 / 10.82", "1.029 / 1.035", "1.313 / 1.308"
   "ss_hot", "M10", "157.2 / 166.4 (miss)", "1509 / 1566", "2.912 / 3.051", "0.8533 / 0.8591", "1.347 / 1.343"
   "ff_cold", "supply", "220.2 / 227.4", "", "", "", ""
   "ff_cold", "M1", "14.18 / 14.33", "323.2 / 322.6", "3.066 / 2.906", "0.6461 / 0.6463", "0.161 / 0.166"
   "ff_cold", "M2", "14.18 / 14.34", "323.2 / 322.8", "3.066 / 2.941", "0.6461 / 0.6464", "0.161 / 0.163"
   "ff_cold", "M3", "14.18 / 14.61", "313.8 / 314.1", "9.491 / 9.533", "0.8087 / 0.8101", "1.070 / 1.065"
   "ff_cold", "M4", "14.18 / 14.62", "313.8 / 314.7", "9.491 / 9.967", "0.8087 / 0.8127", "1.070 / 0.982"
   "ff_cold", "M5", "14.18 / 14.61", "279.6 / 283.5", "3.585 / 3.591", "1.105 / 1.107", "0.177 / 0.178"
   "ff_cold", "M6", "14.18 / 14.62", "279.6 / 283.7", "3.585 / 3.569", "1.105 / 1.107", "0.177 / 0.180"
   "ff_cold", "M7", "14.18 / 14.61", "175.3 / 178.1", "6.071 / 6.162", "1.185 / 1.187", "0.728 / 0.726"
   "ff_cold", "M8", "14.18 / 14.62", "175.3 / 179.1", "6.071 / 5.96", "1.185 / 1.184", "0.728 / 0.810"
   "ff_cold", "MB0", "5 / 5.142", "85.43 / 86.65", "0.4633 / 0.4691", "0.6957 / 0.697", "0.598 / 0.598"
   "ff_cold", "M0", "33.15 / 34.15", "571.5 / 581.1", "7.219 / 6.648", "0.6957 / 0.697", "0.135 / 0.141"
   "ff_cold", "MN0", "4.737 / 4.88", "81.67 / 83.04", "1.017 / 0.9405", "0.6957 / 0.697", "0.137 / 0.142"
   "ff_cold", "M0C", "33.15 / 34.15", "692.2 / 684.9", "1.533 / 1.456", "0.9807 / 0.9832", "0.849 / 0.842"
   "ff_cold", "MN0C", "4.737 / 4.88", "98.59 / 97.91", "0.1353 / 0.1326", "0.9791 / 0.9817", "2.066 / 2.057"
   "ff_cold", "MR0C", "5.037 / 5.252", "103.9 / 103.4", "0.221 / 0.2094", "0.9831 / 0.9859", "0.909 / 0.912"
   "ff_cold", "MR0", "5.037 / 5.252", "10.01 / 10.27", "15.58 / 15.65", "1.213 / 1.222", "-0.277 / -0.278"
   "ff_cold", "MR3", "4.786 / 4.929", "105.9 / 106.7", "3.761 / 3.786", "0.8188 / 0.82", "0.776 / 0.777"
   "ff_cold", "MR1", "4.786 / 4.929", "15.08 / 15.29", "12.96 / 12.9", "1.037 / 1.042", "-0.147 / -0.148"
   "ff_cold", "MPD", "4.737 / 4.88", "54.68 / 55.62", "0.2813 / 0.2863", "1.229 / 1.231", "1.093 / 1.094"
   "ff_cold", "MP1", "5.037 / 5.184", "57.02 / 57.95", "0.2468 / 0.2511", "1.229 / 1.231", "2.251 / 2.240"
   "ff_cold", "MP2", "4.786 / 4.929", "55.08 / 56.01", "0.2721 / 0.2772", "1.229 / 1.231", "1.273 / 1.266"
   "ff_cold", "MP3", "5.103 / 5.253", "57.51 / 58.46", "0.2431 / 0.2473", "1.229 / 1.231", "2.523 / 2.520"
   "ff_cold", "MBH", "5.103 / 5.253", "80.36 / 81.5", "0.1861 / 0.1874", "0.9416 / 0.943", "0.848 / 0.849"
   "ff_cold", "MN4", "5.267 / 5.42", "82.37 / 83.51", "0.1101 / 0.1114", "0.9416 / 0.9429", "2.070 / 2.065"
   "ff_cold", "MP4", "5.103 / 5.253", "57.51 / 58.46", "0.2431 / 0.2473", "1.229 / 1.231", "2.523 / 2.520"
   "ff_cold", "MBP", "5.103 / 5.253", "80.36 / 81.5", "0.1861 / 0.1874", "0.9416 / 0.943", "0.848 / 0.849"
   "ff_cold", "MR7", "5.267 / 5.42", "74.59 / 74.87", "2.228 / 2.222", "1.159 / 1.16", "1.049 / 1.050"
   "ff_cold", "MR5", "5.267 / 5.42", "30.66 / 31.28", "3.167 / 2.891", "1.437 / 1.44", "0.010 / 0.008"
   "ff_cold", "M9", "156.8 / 161.3", "2182 / 2214", "10.41 / 10.55", "1.191 / 1.192", "1.679 / 1.677"
   "ff_cold", "M10", "156.8 / 161.3", "2457 / 2491", "3.605 / 3.647", "0.9416 / 0.943", "1.707 / 1.706"
   "ss_cold", "M1", "14.27 / 14.37", "321.4 / 320.2", "4.567 / 3.963", "0.6796 / 0.6795", "0.111 / 0.114"
   "ss_cold", "M2", "14.27 / 14.39", "321.4 / 320.4", "4.567 / 4.222", "0.6796 / 0.6797", "0.111 / 0.108"
   "ss_cold", "M3", "14.27 / 14.56", "325.1 / 322.1", "13.45 / 13.36", "0.939 / 0.9399", "0.412 / 0.409"
   "ss_cold", "M4", "14.27 / 14.57", "325.1 / 325.2", "13.45 / 16.3", "0.939 / 0.9463", "0.412 / 0.266"
   "ss_cold", "M5", "14.27 / 14.56", "278 / 278.8", "5.513 / 4.769", "1.14 / 1.14", "0.104 / 0.109"
   "ss_cold", "M6", "14.27 / 14.57", "278 / 279.2", "5.513 / 4.659", "1.14 / 1.14", "0.104 / 0.112"
   "ss_cold", "M7", "14.27 / 14.56", "173.3 / 173.2", "5.076 / 4.964", "1.284 / 1.285", "0.827 / 0.822"
   "ss_cold", "M8", "14.27 / 14.57", "173.3 / 174.7", "5.076 / 4.709", "1.284 / 1.282", "0.827 / 0.968"
   "ss_cold", "MB0", "5 / 5.085", "84.27 / 84.97", "0.449 / 0.4517", "0.7286 / 0.7293", "0.630 / 0.630"
   "ss_cold", "M0", "33.08 / 33.71", "563 / 569.1", "7.097 / 6.44", "0.7286 / 0.7293", "0.135 / 0.141"
   "ss_cold", "MN0", "4.727 / 4.816", "80.45 / 81.31", "1.008 / 0.9168", "0.7286 / 0.7293", "0.136 / 0.142"
   "ss_cold", "M0C", "33.08 / 33.71", "676.8 / 669.6", "1.243 / 1.19", "1.052 / 1.054", "0.913 / 0.906"
   "ss_cold", "MN0C", "4.727 / 4.816", "96.6 / 95.71", "0.1387 / 0.1347", "1.051 / 1.054", "1.376 / 1.369"
   "ss_cold", "MR0C", "4.829 / 5.032", "98.44 / 98.86", "0.1731 / 0.1673", "1.053 / 1.056", "0.979 / 0.982"
   "ss_cold", "MR0", "4.829 / 5.032", "8.87 / 9.097", "15.07 / 15.16", "1.286 / 1.295", "-0.303 / -0.304"
   "ss_cold", "MR3", "4.535 / 4.581", "100 / 99.4", "3.001 / 2.985", "0.9207 / 0.9211", "0.877 / 0.878"
   "ss_cold", "MR1", "4.535 / 4.581", "12.04 / 12.09", "15.6 / 15.32", "1.119 / 1.122", "-0.202 / -0.199"
   "ss_cold", "MPD", "4.727 / 4.774", "53.47 / 53.68", "0.2674 / 0.2679", "1.316 / 1.317", "1.177 / 1.177"
   "ss_cold", "MP1", "4.829 / 4.875", "54.27 / 54.46", "0.252 / 0.2529", "1.316 / 1.317", "1.575 / 1.565"
   "ss_cold", "MP2", "4.535 / 4.581", "51.86 / 52.05", "0.3363 / 0.3367", "1.316 / 1.317", "0.522 / 0.518"
   "ss_cold", "MP3", "4.898 / 4.945", "54.79 / 54.99", "0.245 / 0.2456", "1.316 / 1.317", "1.850 / 1.847"
   "ss_cold", "MBH", "4.898 / 5.138", "76.85 / 78.87", "0.1467 / 0.1502", "1.011 / 1.013", "0.916 / 0.918"
   "ss_cold", "MN4", "4.962 / 5.203", "77.66 / 79.69", "0.1094 / 0.1125", "1.011 / 1.013", "1.441 / 1.432"
   "ss_cold", "MP4", "4.898 / 4.945", "54.79 / 54.99", "0.245 / 0.2456", "1.316 / 1.317", "1.850 / 1.847"
   "ss_cold", "MBP", "4.898 / 5.138", "76.85 / 78.87", "0.1467 / 0.1502", "1.011 / 1.013", "0.916 / 0.918"
   "ss_cold", "MR7", "4.962 / 5.203", "70.1 / 71.25", "1.742 / 1.75", "1.255 / 1.258", "1.145 / 1.147"
   "ss_cold", "MR5", "4.962 / 5.203", "24.85 / 25.44", "9.624 / 9.734", "1.465 / 1.472", "-0.065 / -0.067"
   "ss_cold", "M9", "150 / 157.3", "2024 / 2078", "13.73 / 14.17", "1.285 / 1.288", "0.974 / 0.971"
   "ss_cold", "M10", "150 / 157.3", "2343 / 2404", "2.925 / 2.999", "1.011 / 1.013", "1.806 / 1.804"

.. csv-table::
   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)"

   "tt", "105.4 / 105.5", "20.53 / 18.48", "75.37 / 69.85"
   "ss_hot", "101.5 / 102.1", "14.68 / 13.55", "78.42 / 73.94"
   "ff_cold", "107.3 / 107.2", "27.05 / 24.01", "70.63 / 65.64"
