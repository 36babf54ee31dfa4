.. written by `python3 -m kurstack agree build/opamp18/sizing.json`: predicted / ngspice, each device's figures summed over its fingers

.. csv-table::
   :header: "point", "device", "id (uA)", "gm (uS)", "gds (uS)", "vgs (V)", "vds - vdsat (V)"

   "tt", "supply", "218.1 / 218.1", "", "", "", ""
   "tt", "MB0", "5 / 5", "84.74 / 84.12", "0.5346 / 0.5294", "0.6566 / 0.6563", "0.565 / 0.565"
   "tt", "M0", "28.68 / 28.68", "489.9 / 486.4", "4.98 / 4.883", "0.6566 / 0.6563", "0.208 / 0.208"
   "tt", "M1", "14.35 / 14.35", "269.1 / 268.7", "1.168 / 1.159", "0.6008 / 0.6007", "0.290 / 0.290"
   "tt", "M2", "14.35 / 14.33", "269.1 / 268.5", "1.168 / 1.098", "0.6008 / 0.6005", "0.290 / 0.329"
   "tt", "M3", "14.35 / 14.35", "170.6 / 170.3", "0.3261 / 0.3246", "1.128 / 1.128", "0.984 / 0.984"
   "tt", "M4", "14.35 / 14.33", "170.6 / 170.2", "0.3261 / 0.3341", "1.128 / 1.128", "0.984 / 0.945"
   "tt", "M5", "184.5 / 184.5", "2206 / 2199", "18.39 / 18.24", "1.089 / 1.088", "0.757 / 0.757"
   "tt", "M6", "184.5 / 184.5", "3105 / 3083", "17.82 / 17.68", "0.6566 / 0.6563", "0.808 / 0.809"
   "ss_hot", "supply", "216.6 / 216.6", "", "", "", ""
   "ss_hot", "MB0", "5 / 5", "70.03 / 69.97", "0.4608 / 0.4599", "0.6242 / 0.6241", "0.507 / 0.507"
   "ss_hot", "M0", "28.63 / 28.64", "402.1 / 401.8", "6.426 / 6.376", "0.6242 / 0.6241", "0.134 / 0.134"
   "ss_hot", "M1", "14.33 / 14.33", "217.4 / 215.5", "1.07 / 1.046", "0.5588 / 0.5586", "0.262 / 0.262"
   "ss_hot", "M2", "14.33 / 14.31", "217.4 / 215.3", "1.07 / 0.9395", "0.5588 / 0.5583", "0.262 / 0.315"
   "ss_hot", "M3", "14.33 / 14.33", "140.4 / 140.3", "0.3499 / 0.3494", "0.9985 / 0.9983", "0.827 / 0.827"
   "ss_hot", "M4", "14.33 / 14.31", "140.4 / 140.2", "0.3499 / 0.3681", "0.9985 / 0.9983", "0.827 / 0.774"
   "ss_hot", "M5", "182.9 / 182.9", "1829 / 1826", "17.28 / 17.21", "0.9456 / 0.9451", "0.643 / 0.643"
   "ss_hot", "M6", "182.9 / 182.9", "2553 / 2550", "15.13 / 15.12", "0.6242 / 0.6241", "0.693 / 0.693"
   "ff_cold", "supply", "220.4 / 220.4", "", "", "", ""
   "ff_cold", "MB0", "5 / 5", "97.57 / 97.04", "0.6218 / 0.6176", "0.6781 / 0.6779", "0.605 / 0.605"
   "ff_cold", "M0", "28.72 / 28.73", "566.4 / 563.4", "4.684 / 4.625", "0.6781 / 0.6779", "0.289 / 0.289"
   "ff_cold", "M1", "14.37 / 14.37", "320.7 / 317.8", "1.316 / 1.3", "0.6287 / 0.6285", "0.342 / 0.342"
   "ff_cold", "M2", "14.37 / 14.36", "320.7 / 317.6", "1.316 / 1.267", "0.6287 / 0.6283", "0.342 / 0.373"
   "ff_cold", "M3", "14.37 / 14.37", "205.3 / 204.4", "0.3292 / 0.3249", "1.211 / 1.211", "1.089 / 1.089"
   "ff_cold", "M4", "14.37 / 14.36", "205.3 / 204.3", "0.3292 / 0.3311", "1.211 / 1.211", "1.089 / 1.058"
   "ff_cold", "M5", "186.7 / 186.7", "2625 / 2618", "20.32 / 20.19", "1.18 / 1.18", "0.865 / 0.865"
   "ff_cold", "M6", "186.7 / 186.7", "3604 / 3585", "20.94 / 20.83", "0.6781 / 0.6779", "0.917 / 0.917"

.. csv-table::
   :header: "corner", "DC gain (dB)", "UGF (MHz)", "PM (deg)"

   "tt", "81.13 / 81.18", "20.91 / 19.66", "69.58 / 65.87"
   "ss_hot", "79.32 / 79.34", "14.94 / 14.06", "72.47 / 69.86"
   "ff_cold", "82.01 / 81.92", "28.57 / 26.27", "65.22 / 61.1"
