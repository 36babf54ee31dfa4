.. written by `python3 -m kurstack agree build/opamp33/sizing.json`: predicted / ngspice, each device's figures summed over its fingers

.. csv-table::
   :header: "point", "device", "id (uA)", "gm (uS)", "gds (uS)", "vgs (V)", "vds - vdsat (V)"

   "tt", "supply", "225.8 / 225.8", "", "", "", ""
   "tt", "M1", "14.82 / 14.52", "281.8 / 274.3", "2.208 / 2.116", "0.6191 / 0.6178", "0.217 / 0.220"
   "tt", "M2", "14.82 / 14.53", "281.8 / 274.4", "2.208 / 2.138", "0.6191 / 0.6178", "0.217 / 0.216"
   "tt", "M3", "14.82 / 14.82", "256.9 / 252.5", "9.094 / 8.974", "0.7843 / 0.7843", "0.876 / 0.873"
   "tt", "M4", "14.82 / 14.83", "256.9 / 253.5", "9.094 / 9.484", "0.7843 / 0.7878", "0.876 / 0.774"
   "tt", "M5", "14.82 / 14.82", "236.8 / 234.2", "1.963 / 1.896", "1.033 / 1.033", "0.160 / 0.159"
   "tt", "M6", "14.82 / 14.83", "236.8 / 234.3", "1.963 / 1.859", "1.033 / 1.033", "0.160 / 0.162"
   "tt", "M7", "14.82 / 14.82", "153.7 / 153.5", "5.481 / 5.452", "1.146 / 1.145", "0.626 / 0.626"
   "tt", "M8", "14.82 / 14.83", "153.7 / 154.7", "5.481 / 5.184", "1.146 / 1.142", "0.626 / 0.726"
   "tt", "MB0", "5.104 / 5.104", "73.58 / 73.47", "0.3972 / 0.3956", "0.6778 / 0.6776", "0.553 / 0.553"
   "tt", "M0", "34.59 / 34.6", "501.4 / 500.8", "4.458 / 4.353", "0.6778 / 0.6776", "0.204 / 0.204"
   "tt", "MN0", "4.943 / 4.943", "71.65 / 71.56", "0.6327 / 0.6184", "0.6778 / 0.6776", "0.205 / 0.205"
   "tt", "M0C", "34.59 / 34.6", "590.4 / 550.3", "1.869 / 1.628", "0.9769 / 0.975", "0.607 / 0.611"
   "tt", "MN0C", "4.943 / 4.943", "84.58 / 78.81", "0.1304 / 0.1196", "0.9752 / 0.9734", "1.699 / 1.702"
   "tt", "MR0C", "5.19 / 5.191", "87.49 / 81.71", "0.2029 / 0.1809", "0.9788 / 0.9769", "0.882 / 0.883"
   "tt", "MR0", "5.19 / 5.191", "8.593 / 8.606", "10.39 / 10.36", "1.306 / 1.303", "-0.300 / -0.299"
   "tt", "MR3", "4.944 / 4.944", "86.19 / 84.68", "3.293 / 3.244", "0.7896 / 0.7895", "0.732 / 0.732"
   "tt", "MR1", "4.944 / 4.944", "13.11 / 13.07", "8.688 / 8.546", "1.087 / 1.089", "-0.149 / -0.149"
   "tt", "MPD", "4.943 / 4.943", "47.92 / 47.91", "0.2592 / 0.2589", "1.176 / 1.176", "1.009 / 1.009"
   "tt", "MP1", "5.139 / 5.14", "49.26 / 49.25", "0.2259 / 0.2258", "1.176 / 1.176", "1.827 / 1.829"
   "tt", "MP2", "4.944 / 4.944", "47.93 / 47.92", "0.2587 / 0.2588", "1.176 / 1.176", "1.015 / 1.011"
   "tt", "MP3", "5.225 / 5.226", "49.82 / 49.82", "0.2183 / 0.2182", "1.176 / 1.176", "2.219 / 2.219"
   "tt", "MBH", "5.225 / 5.226", "64.97 / 64.76", "0.1727 / 0.1707", "0.9142 / 0.9138", "0.795 / 0.795"
   "tt", "MN4", "5.349 / 5.349", "66.24 / 66.03", "0.09961 / 0.09887", "0.9142 / 0.9138", "1.787 / 1.789"
   "tt", "MP4", "5.225 / 5.226", "49.82 / 49.82", "0.2183 / 0.2182", "1.176 / 1.176", "2.219 / 2.219"
   "tt", "MBP", "5.225 / 5.226", "64.97 / 64.76", "0.1727 / 0.1707", "0.9142 / 0.9138", "0.795 / 0.795"
   "tt", "MR7", "5.349 / 5.349", "64.5 / 63.76", "1.881 / 1.843", "1.114 / 1.113", "0.977 / 0.977"
   "tt", "MR5", "5.349 / 5.349", "24.91 / 25.04", "5.372 / 5.11", "1.394 / 1.392", "-0.037 / -0.037"
   "tt", "M9", "159.7 / 159.7", "1877 / 1873", "10.38 / 10.29", "1.135 / 1.134", "1.499 / 1.499"
   "tt", "M10", "159.7 / 159.7", "1979 / 1973", "3.256 / 3.23", "0.9142 / 0.9138", "1.531 / 1.531"
   "ss_hot", "supply", "234.2 / 233.8", "", "", "", ""
   "ss_hot", "M1", "15.07 / 14.69", "225.7 / 220.9", "1.56 / 1.506", "0.5756 / 0.5738", "0.312 / 0.319"
   "ss_hot", "M2", "15.07 / 14.71", "225.7 / 221.1", "1.56 / 1.521", "0.5756 / 0.5739", "0.312 / 0.312"
   "ss_hot", "M3", "15.07 / 15.07", "199 / 198", "8.221 / 8.218", "0.7212 / 0.7215", "0.688 / 0.681"
   "ss_hot", "M4", "15.07 / 15.08", "199 / 199.3", "8.221 / 9.092", "0.7212 / 0.7278", "0.688 / 0.535"
   "ss_hot", "M5", "15.07 / 15.07", "196.3 / 194.8", "2.132 / 2.061", "0.8847 / 0.8845", "0.149 / 0.149"
   "ss_hot", "M6", "15.07 / 15.08", "196.3 / 195", "2.132 / 1.989", "0.8847 / 0.8845", "0.149 / 0.153"
   "ss_hot", "M7", "15.07 / 15.07", "129.6 / 129.4", "5.327 / 5.277", "1.067 / 1.066", "0.421 / 0.422"
   "ss_hot", "M8", "15.07 / 15.08", "129.6 / 131.2", "5.327 / 4.742", "1.067 / 1.061", "0.421 / 0.570"
   "ss_hot", "MB0", "5.081 / 5.081", "59.89 / 59.84", "0.3417 / 0.341", "0.6483 / 0.6482", "0.487 / 0.487"
   "ss_hot", "M0", "35.12 / 35.12", "414.8 / 414.4", "2.932 / 2.92", "0.6483 / 0.6482", "0.316 / 0.315"
   "ss_hot", "MN0", "5.018 / 5.018", "59.26 / 59.21", "0.4171 / 0.4155", "0.6483 / 0.6482", "0.319 / 0.317"
   "ss_hot", "M0C", "35.12 / 35.12", "435.1 / 429.1", "3.277 / 2.888", "0.9533 / 0.9521", "0.322 / 0.326"
   "ss_hot", "MN0C", "5.018 / 5.018", "62.49 / 61.72", "0.1175 / 0.1144", "0.9509 / 0.9498", "1.320 / 1.323"
   "ss_hot", "MR0C", "5.247 / 5.235", "64.79 / 63.67", "0.1697 / 0.1625", "0.9546 / 0.9533", "0.829 / 0.829"
   "ss_hot", "MR0", "5.247 / 5.235", "6.981 / 6.976", "6.422 / 6.422", "1.431 / 1.428", "-0.310 / -0.311"
   "ss_hot", "MR3", "4.986 / 4.971", "65.9 / 65.48", "2.798 / 2.78", "0.7225 / 0.7223", "0.643 / 0.643"
   "ss_hot", "MR1", "4.986 / 4.971", "11.07 / 10.96", "4.982 / 4.796", "1.145 / 1.151", "-0.119 / -0.117"
   "ss_hot", "MPD", "5.018 / 5.006", "41.44 / 41.37", "0.245 / 0.2442", "1.077 / 1.076", "0.871 / 0.871"
   "ss_hot", "MP1", "5.13 / 5.118", "42.14 / 42.07", "0.2128 / 0.2121", "1.077 / 1.076", "1.363 / 1.366"
   "ss_hot", "MP2", "4.981 / 4.967", "41.19 / 41.11", "0.262 / 0.2619", "1.077 / 1.076", "0.725 / 0.717"
   "ss_hot", "MP3", "5.246 / 5.233", "42.82 / 42.75", "0.1948 / 0.1943", "1.077 / 1.076", "1.935 / 1.936"
   "ss_hot", "MBH", "5.478 / 5.465", "51.68 / 51.51", "0.1747 / 0.1721", "0.8597 / 0.8591", "0.703 / 0.702"
   "ss_hot", "MN4", "5.578 / 5.564", "52.53 / 52.35", "0.09444 / 0.0937", "0.8597 / 0.8591", "1.519 / 1.521"
   "ss_hot", "MP4", "5.246 / 5.233", "42.82 / 42.75", "0.1948 / 0.1943", "1.077 / 1.076", "1.935 / 1.936"
   "ss_hot", "MBP", "5.478 / 5.465", "51.68 / 51.51", "0.1747 / 0.1721", "0.8597 / 0.8591", "0.703 / 0.702"
   "ss_hot", "MR7", "5.578 / 5.564", "55.52 / 54.93", "1.657 / 1.624", "1.03 / 1.028", "0.852 / 0.852"
   "ss_hot", "MR5", "5.578 / 5.564", "19.82 / 19.82", "7.475 / 7.394", "1.324 / 1.322", "-0.089 / -0.089"
   "ss_hot", "M9", "166.8 / 166.4", "1597 / 1591", "10.92 / 10.82", "1.035 / 1.035", "1.308 / 1.308"
   "ss_hot", "M10", "166.8 / 166.4", "1572 / 1566", "3.072 / 3.05", "0.8597 / 0.8591", "1.343 / 1.343"
   "ff_cold", "supply", "227.1 / 227.4", "", "", "", ""
   "ff_cold", "M1", "14.6 / 14.34", "329.7 / 322.7", "3.081 / 2.917", "0.6473 / 0.6463", "0.164 / 0.165"
   "ff_cold", "M2", "14.6 / 14.34", "329.7 / 322.7", "3.081 / 2.941", "0.6473 / 0.6464", "0.164 / 0.163"
   "ff_cold", "M3", "14.6 / 14.61", "323.1 / 314.2", "9.907 / 9.659", "0.8109 / 0.8108", "1.041 / 1.040"
   "ff_cold", "M4", "14.6 / 14.61", "323.1 / 314.6", "9.907 / 9.965", "0.8109 / 0.8127", "1.041 / 0.982"
   "ff_cold", "M5", "14.6 / 14.61", "290.6 / 286.6", "1.749 / 1.678", "1.133 / 1.133", "0.181 / 0.181"
   "ff_cold", "M6", "14.6 / 14.61", "290.6 / 286.6", "1.749 / 1.662", "1.133 / 1.133", "0.181 / 0.183"
   "ff_cold", "M7", "14.6 / 14.61", "178.9 / 178.4", "6.153 / 6.097", "1.187 / 1.186", "0.751 / 0.751"
   "ff_cold", "M8", "14.6 / 14.61", "178.9 / 179.1", "6.153 / 5.96", "1.187 / 1.184", "0.751 / 0.810"
   "ff_cold", "MB0", "5.138 / 5.142", "86.85 / 86.65", "0.4709 / 0.4691", "0.6972 / 0.697", "0.598 / 0.598"
   "ff_cold", "M0", "34.11 / 34.15", "582 / 581.1", "6.961 / 6.648", "0.6972 / 0.697", "0.141 / 0.141"
   "ff_cold", "MN0", "4.875 / 4.88", "83.18 / 83.04", "0.98 / 0.9405", "0.6972 / 0.697", "0.142 / 0.142"
   "ff_cold", "M0C", "34.11 / 34.15", "702.6 / 684.9", "1.549 / 1.456", "0.9842 / 0.9832", "0.840 / 0.842"
   "ff_cold", "MN0C", "4.875 / 4.88", "100.2 / 97.91", "0.1371 / 0.1326", "0.9826 / 0.9817", "2.056 / 2.057"
   "ff_cold", "MR0C", "5.246 / 5.252", "106.4 / 103.4", "0.2236 / 0.2094", "0.987 / 0.9859", "0.912 / 0.912"
   "ff_cold", "MR0", "5.246 / 5.252", "10.26 / 10.27", "15.68 / 15.65", "1.224 / 1.222", "-0.278 / -0.278"
   "ff_cold", "MR3", "4.924 / 4.929", "108.4 / 106.7", "3.843 / 3.786", "0.8201 / 0.82", "0.777 / 0.777"
   "ff_cold", "MR1", "4.924 / 4.929", "15.36 / 15.29", "12.98 / 12.9", "1.043 / 1.042", "-0.147 / -0.148"
   "ff_cold", "MPD", "4.875 / 4.88", "55.68 / 55.62", "0.2873 / 0.2863", "1.232 / 1.231", "1.094 / 1.094"
   "ff_cold", "MP1", "5.178 / 5.184", "58.01 / 57.95", "0.2518 / 0.2511", "1.232 / 1.231", "2.239 / 2.240"
   "ff_cold", "MP2", "4.924 / 4.929", "56.07 / 56.01", "0.2781 / 0.2772", "1.232 / 1.231", "1.267 / 1.266"
   "ff_cold", "MP3", "5.248 / 5.253", "58.52 / 58.46", "0.2479 / 0.2473", "1.232 / 1.231", "2.519 / 2.520"
   "ff_cold", "MBH", "5.248 / 5.253", "81.77 / 81.5", "0.19 / 0.1874", "0.9433 / 0.943", "0.849 / 0.849"
   "ff_cold", "MN4", "5.415 / 5.42", "83.79 / 83.51", "0.1122 / 0.1114", "0.9433 / 0.9429", "2.064 / 2.065"
   "ff_cold", "MP4", "5.248 / 5.253", "58.52 / 58.46", "0.2479 / 0.2473", "1.232 / 1.231", "2.519 / 2.520"
   "ff_cold", "MBP", "5.248 / 5.253", "81.77 / 81.5", "0.19 / 0.1874", "0.9433 / 0.943", "0.849 / 0.849"
   "ff_cold", "MR7", "5.415 / 5.42", "76.03 / 74.87", "2.278 / 2.222", "1.161 / 1.16", "1.051 / 1.050"
   "ff_cold", "MR5", "5.415 / 5.42", "31.02 / 31.28", "3.281 / 2.891", "1.441 / 1.44", "0.008 / 0.008"
   "ff_cold", "M9", "161.2 / 161.3", "2219 / 2214", "10.65 / 10.55", "1.193 / 1.192", "1.677 / 1.677"
   "ff_cold", "M10", "161.2 / 161.3", "2500 / 2491", "3.675 / 3.647", "0.9433 / 0.943", "1.706 / 1.706"
   "ss_cold", "M1", "14.55 / 14.38", "326.7 / 320.2", "4.594 / 3.992", "0.6804 / 0.6796", "0.112 / 0.113"
   "ss_cold", "M2", "14.55 / 14.39", "326.7 / 320.3", "4.594 / 4.221", "0.6804 / 0.6797", "0.112 / 0.108"
   "ss_cold", "M3", "14.55 / 14.56", "330.6 / 322.5", "13.97 / 13.63", "0.9407 / 0.9407", "0.391 / 0.391"
   "ss_cold", "M4", "14.55 / 14.57", "330.6 / 325.1", "13.97 / 16.3", "0.9407 / 0.9463", "0.391 / 0.266"
   "ss_cold", "M5", "14.55 / 14.56", "286.9 / 282.9", "3.493 / 3.048", "1.159 / 1.159", "0.113 / 0.112"
   "ss_cold", "M6", "14.55 / 14.57", "286.9 / 283.1", "3.493 / 2.949", "1.159 / 1.159", "0.113 / 0.115"
   "ss_cold", "M7", "14.55 / 14.56", "175.3 / 173.4", "5.113 / 4.928", "1.287 / 1.285", "0.839 / 0.841"
   "ss_cold", "M8", "14.55 / 14.57", "175.3 / 174.6", "5.113 / 4.708", "1.287 / 1.282", "0.839 / 0.968"
   "ss_cold", "MB0", "5.085 / 5.085", "85.24 / 84.97", "0.4545 / 0.4517", "0.7296 / 0.7293", "0.630 / 0.630"
   "ss_cold", "M0", "33.71 / 33.71", "570.9 / 569.1", "6.655 / 6.44", "0.7296 / 0.7293", "0.144 / 0.141"
   "ss_cold", "MN0", "4.817 / 4.816", "81.57 / 81.31", "0.9452 / 0.9168", "0.7296 / 0.7293", "0.144 / 0.142"
   "ss_cold", "M0C", "33.71 / 33.71", "681.5 / 669.6", "1.244 / 1.19", "1.056 / 1.054", "0.902 / 0.906"
   "ss_cold", "MN0C", "4.817 / 4.816", "97.29 / 95.71", "0.139 / 0.1347", "1.055 / 1.054", "1.365 / 1.369"
   "ss_cold", "MR0C", "5.075 / 5.032", "101.6 / 98.86", "0.1766 / 0.1673", "1.058 / 1.056", "0.983 / 0.982"
   "ss_cold", "MR0", "5.075 / 5.032", "9.144 / 9.097", "15.17 / 15.16", "1.299 / 1.295", "-0.305 / -0.304"
   "ss_cold", "MR3", "4.622 / 4.581", "101.5 / 99.4", "3.043 / 2.985", "0.9216 / 0.9211", "0.878 / 0.878"
   "ss_cold", "MR1", "4.622 / 4.581", "12.19 / 12.09", "15.61 / 15.32", "1.122 / 1.122", "-0.202 / -0.199"
   "ss_cold", "MPD", "4.817 / 4.774", "54.07 / 53.68", "0.2707 / 0.2679", "1.318 / 1.317", "1.178 / 1.177"
   "ss_cold", "MP1", "4.917 / 4.875", "54.85 / 54.46", "0.2555 / 0.2529", "1.318 / 1.317", "1.561 / 1.565"
   "ss_cold", "MP2", "4.621 / 4.58", "52.44 / 52.05", "0.3418 / 0.3367", "1.318 / 1.317", "0.518 / 0.518"
   "ss_cold", "MP3", "4.988 / 4.945", "55.38 / 54.99", "0.248 / 0.2456", "1.318 / 1.317", "1.846 / 1.847"
   "ss_cold", "MBH", "5.183 / 5.138", "79.68 / 78.87", "0.1534 / 0.1502", "1.014 / 1.013", "0.918 / 0.918"
   "ss_cold", "MN4", "5.249 / 5.203", "80.5 / 79.69", "0.1147 / 0.1125", "1.014 / 1.013", "1.429 / 1.432"
   "ss_cold", "MP4", "4.988 / 4.945", "55.38 / 54.99", "0.248 / 0.2456", "1.318 / 1.317", "1.846 / 1.847"
   "ss_cold", "MBP", "5.183 / 5.138", "79.68 / 78.87", "0.1534 / 0.1502", "1.014 / 1.013", "0.918 / 0.918"
   "ss_cold", "MR7", "5.249 / 5.203", "72.68 / 71.25", "1.814 / 1.75", "1.26 / 1.258", "1.147 / 1.147"
   "ss_cold", "MR5", "5.249 / 5.203", "25.43 / 25.44", "10.08 / 9.734", "1.475 / 1.472", "-0.068 / -0.067"
   "ss_cold", "M9", "158.7 / 157.3", "2094 / 2078", "14.47 / 14.17", "1.289 / 1.288", "0.971 / 0.971"
   "ss_cold", "M10", "158.7 / 157.3", "2429 / 2404", "3.048 / 2.999", "1.014 / 1.013", "1.804 / 1.804"

.. csv-table::
   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)"

   "tt", "107.5 / 107.4", "18.85 / 18.45", "70.09 / 68.56"
   "ss_hot", "103.6 / 104", "13.81 / 13.63", "74.15 / 73.61"
   "ff_cold", "109.6 / 109.4", "24.33 / 23.78", "65.4 / 63.47"
