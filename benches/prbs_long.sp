* PRBS7 LIGHT, WRITTEN BY benches/make_prbs.py
* 600 bits, 10 ns a bit, from 20 ns
vlight light 0 pwl(
+ 0n 0
+ 80n 0
+ 81n 1
+ 90n 1
+ 91n 0
+ 140n 0
+ 141n 1
+ 160n 1
+ 161n 0
+ 200n 0
+ 201n 1
+ 210n 1
+ 211n 0
+ 220n 0
+ 221n 1
+ 230n 1
+ 231n 0
+ 260n 0
+ 261n 1
+ 300n 1
+ 301n 0
+ 320n 0
+ 321n 1
+ 330n 1
+ 331n 0
+ 360n 0
+ 361n 1
+ 370n 1
+ 371n 0
+ 380n 0
+ 381n 1
+ 400n 1
+ 401n 0
+ 420n 0
+ 421n 1
+ 450n 1
+ 451n 0
+ 460n 0
+ 461n 1
+ 470n 1
+ 471n 0
+ 480n 0
+ 481n 1
+ 490n 1
+ 491n 0
+ 510n 0
+ 511n 1
+ 560n 1
+ 561n 0
+ 570n 0
+ 571n 1
+ 580n 1
+ 581n 0
+ 620n 0
+ 621n 1
+ 650n 1
+ 651n 0
+ 680n 0
+ 681n 1
+ 690n 1
+ 691n 0
+ 710n 0
+ 711n 1
+ 720n 1
+ 721n 0
+ 740n 0
+ 741n 1
+ 760n 1
+ 761n 0
+ 770n 0
+ 771n 1
+ 790n 1
+ 791n 0
+ 800n 0
+ 801n 1
+ 810n 1
+ 811n 0
+ 820n 0
+ 821n 1
+ 840n 1
+ 841n 0
+ 850n 0
+ 851n 1
+ 890n 1
+ 891n 0
+ 900n 0
+ 901n 1
+ 920n 1
+ 921n 0
+ 950n 0
+ 951n 1
+ 970n 1
+ 971n 0
+ 980n 0
+ 981n 1
+ 990n 1
+ 991n 0
+ 1010n 0
+ 1011n 1
+ 1020n 1
+ 1021n 0
+ 1030n 0
+ 1031n 1
+ 1060n 1
+ 1061n 0
+ 1070n 0
+ 1071n 1
+ 1100n 1
+ 1101n 0
+ 1120n 0
+ 1121n 1
+ 1140n 1
+ 1141n 0
+ 1160n 0
+ 1161n 1
+ 1170n 1
+ 1171n 0
+ 1180n 0
+ 1181n 1
+ 1190n 1
+ 1191n 0
+ 1200n 0
+ 1201n 1
+ 1210n 1
+ 1211n 0
+ 1220n 0
+ 1221n 1
+ 1290n 1
+ 1291n 0
+ 1350n 0
+ 1351n 1
+ 1360n 1
+ 1361n 0
+ 1410n 0
+ 1411n 1
+ 1430n 1
+ 1431n 0
+ 1470n 0
+ 1471n 1
+ 1480n 1
+ 1481n 0
+ 1490n 0
+ 1491n 1
+ 1500n 1
+ 1501n 0
+ 1530n 0
+ 1531n 1
+ 1570n 1
+ 1571n 0
+ 1590n 0
+ 1591n 1
+ 1600n 1
+ 1601n 0
+ 1630n 0
+ 1631n 1
+ 1640n 1
+ 1641n 0
+ 1650n 0
+ 1651n 1
+ 1670n 1
+ 1671n 0
+ 1690n 0
+ 1691n 1
+ 1720n 1
+ 1721n 0
+ 1730n 0
+ 1731n 1
+ 1740n 1
+ 1741n 0
+ 1750n 0
+ 1751n 1
+ 1760n 1
+ 1761n 0
+ 1780n 0
+ 1781n 1
+ 1830n 1
+ 1831n 0
+ 1840n 0
+ 1841n 1
+ 1850n 1
+ 1851n 0
+ 1890n 0
+ 1891n 1
+ 1920n 1
+ 1921n 0
+ 1950n 0
+ 1951n 1
+ 1960n 1
+ 1961n 0
+ 1980n 0
+ 1981n 1
+ 1990n 1
+ 1991n 0
+ 2010n 0
+ 2011n 1
+ 2030n 1
+ 2031n 0
+ 2040n 0
+ 2041n 1
+ 2060n 1
+ 2061n 0
+ 2070n 0
+ 2071n 1
+ 2080n 1
+ 2081n 0
+ 2090n 0
+ 2091n 1
+ 2110n 1
+ 2111n 0
+ 2120n 0
+ 2121n 1
+ 2160n 1
+ 2161n 0
+ 2170n 0
+ 2171n 1
+ 2190n 1
+ 2191n 0
+ 2220n 0
+ 2221n 1
+ 2240n 1
+ 2241n 0
+ 2250n 0
+ 2251n 1
+ 2260n 1
+ 2261n 0
+ 2280n 0
+ 2281n 1
+ 2290n 1
+ 2291n 0
+ 2300n 0
+ 2301n 1
+ 2330n 1
+ 2331n 0
+ 2340n 0
+ 2341n 1
+ 2370n 1
+ 2371n 0
+ 2390n 0
+ 2391n 1
+ 2410n 1
+ 2411n 0
+ 2430n 0
+ 2431n 1
+ 2440n 1
+ 2441n 0
+ 2450n 0
+ 2451n 1
+ 2460n 1
+ 2461n 0
+ 2470n 0
+ 2471n 1
+ 2480n 1
+ 2481n 0
+ 2490n 0
+ 2491n 1
+ 2560n 1
+ 2561n 0
+ 2620n 0
+ 2621n 1
+ 2630n 1
+ 2631n 0
+ 2680n 0
+ 2681n 1
+ 2700n 1
+ 2701n 0
+ 2740n 0
+ 2741n 1
+ 2750n 1
+ 2751n 0
+ 2760n 0
+ 2761n 1
+ 2770n 1
+ 2771n 0
+ 2800n 0
+ 2801n 1
+ 2840n 1
+ 2841n 0
+ 2860n 0
+ 2861n 1
+ 2870n 1
+ 2871n 0
+ 2900n 0
+ 2901n 1
+ 2910n 1
+ 2911n 0
+ 2920n 0
+ 2921n 1
+ 2940n 1
+ 2941n 0
+ 2960n 0
+ 2961n 1
+ 2990n 1
+ 2991n 0
+ 3000n 0
+ 3001n 1
+ 3010n 1
+ 3011n 0
+ 3020n 0
+ 3021n 1
+ 3030n 1
+ 3031n 0
+ 3050n 0
+ 3051n 1
+ 3100n 1
+ 3101n 0
+ 3110n 0
+ 3111n 1
+ 3120n 1
+ 3121n 0
+ 3160n 0
+ 3161n 1
+ 3190n 1
+ 3191n 0
+ 3220n 0
+ 3221n 1
+ 3230n 1
+ 3231n 0
+ 3250n 0
+ 3251n 1
+ 3260n 1
+ 3261n 0
+ 3280n 0
+ 3281n 1
+ 3300n 1
+ 3301n 0
+ 3310n 0
+ 3311n 1
+ 3330n 1
+ 3331n 0
+ 3340n 0
+ 3341n 1
+ 3350n 1
+ 3351n 0
+ 3360n 0
+ 3361n 1
+ 3380n 1
+ 3381n 0
+ 3390n 0
+ 3391n 1
+ 3430n 1
+ 3431n 0
+ 3440n 0
+ 3441n 1
+ 3460n 1
+ 3461n 0
+ 3490n 0
+ 3491n 1
+ 3510n 1
+ 3511n 0
+ 3520n 0
+ 3521n 1
+ 3530n 1
+ 3531n 0
+ 3550n 0
+ 3551n 1
+ 3560n 1
+ 3561n 0
+ 3570n 0
+ 3571n 1
+ 3600n 1
+ 3601n 0
+ 3610n 0
+ 3611n 1
+ 3640n 1
+ 3641n 0
+ 3660n 0
+ 3661n 1
+ 3680n 1
+ 3681n 0
+ 3700n 0
+ 3701n 1
+ 3710n 1
+ 3711n 0
+ 3720n 0
+ 3721n 1
+ 3730n 1
+ 3731n 0
+ 3740n 0
+ 3741n 1
+ 3750n 1
+ 3751n 0
+ 3760n 0
+ 3761n 1
+ 3830n 1
+ 3831n 0
+ 3890n 0
+ 3891n 1
+ 3900n 1
+ 3901n 0
+ 3950n 0
+ 3951n 1
+ 3970n 1
+ 3971n 0
+ 4010n 0
+ 4011n 1
+ 4020n 1
+ 4021n 0
+ 4030n 0
+ 4031n 1
+ 4040n 1
+ 4041n 0
+ 4070n 0
+ 4071n 1
+ 4110n 1
+ 4111n 0
+ 4130n 0
+ 4131n 1
+ 4140n 1
+ 4141n 0
+ 4170n 0
+ 4171n 1
+ 4180n 1
+ 4181n 0
+ 4190n 0
+ 4191n 1
+ 4210n 1
+ 4211n 0
+ 4230n 0
+ 4231n 1
+ 4260n 1
+ 4261n 0
+ 4270n 0
+ 4271n 1
+ 4280n 1
+ 4281n 0
+ 4290n 0
+ 4291n 1
+ 4300n 1
+ 4301n 0
+ 4320n 0
+ 4321n 1
+ 4370n 1
+ 4371n 0
+ 4380n 0
+ 4381n 1
+ 4390n 1
+ 4391n 0
+ 4430n 0
+ 4431n 1
+ 4460n 1
+ 4461n 0
+ 4490n 0
+ 4491n 1
+ 4500n 1
+ 4501n 0
+ 4520n 0
+ 4521n 1
+ 4530n 1
+ 4531n 0
+ 4550n 0
+ 4551n 1
+ 4570n 1
+ 4571n 0
+ 4580n 0
+ 4581n 1
+ 4600n 1
+ 4601n 0
+ 4610n 0
+ 4611n 1
+ 4620n 1
+ 4621n 0
+ 4630n 0
+ 4631n 1
+ 4650n 1
+ 4651n 0
+ 4660n 0
+ 4661n 1
+ 4700n 1
+ 4701n 0
+ 4710n 0
+ 4711n 1
+ 4730n 1
+ 4731n 0
+ 4760n 0
+ 4761n 1
+ 4780n 1
+ 4781n 0
+ 4790n 0
+ 4791n 1
+ 4800n 1
+ 4801n 0
+ 4820n 0
+ 4821n 1
+ 4830n 1
+ 4831n 0
+ 4840n 0
+ 4841n 1
+ 4870n 1
+ 4871n 0
+ 4880n 0
+ 4881n 1
+ 4910n 1
+ 4911n 0
+ 4930n 0
+ 4931n 1
+ 4950n 1
+ 4951n 0
+ 4970n 0
+ 4971n 1
+ 4980n 1
+ 4981n 0
+ 4990n 0
+ 4991n 1
+ 5000n 1
+ 5001n 0
+ 5010n 0
+ 5011n 1
+ 5020n 1
+ 5021n 0
+ 5030n 0
+ 5031n 1
+ 5100n 1
+ 5101n 0
+ 5160n 0
+ 5161n 1
+ 5170n 1
+ 5171n 0
+ 5220n 0
+ 5221n 1
+ 5240n 1
+ 5241n 0
+ 5280n 0
+ 5281n 1
+ 5290n 1
+ 5291n 0
+ 5300n 0
+ 5301n 1
+ 5310n 1
+ 5311n 0
+ 5340n 0
+ 5341n 1
+ 5380n 1
+ 5381n 0
+ 5400n 0
+ 5401n 1
+ 5410n 1
+ 5411n 0
+ 5440n 0
+ 5441n 1
+ 5450n 1
+ 5451n 0
+ 5460n 0
+ 5461n 1
+ 5480n 1
+ 5481n 0
+ 5500n 0
+ 5501n 1
+ 5530n 1
+ 5531n 0
+ 5540n 0
+ 5541n 1
+ 5550n 1
+ 5551n 0
+ 5560n 0
+ 5561n 1
+ 5570n 1
+ 5571n 0
+ 5590n 0
+ 5591n 1
+ 5640n 1
+ 5641n 0
+ 5650n 0
+ 5651n 1
+ 5660n 1
+ 5661n 0
+ 5700n 0
+ 5701n 1
+ 5730n 1
+ 5731n 0
+ 5760n 0
+ 5761n 1
+ 5770n 1
+ 5771n 0
+ 5790n 0
+ 5791n 1
+ 5800n 1
+ 5801n 0
+ 5820n 0
+ 5821n 1
+ 5840n 1
+ 5841n 0
+ 5850n 0
+ 5851n 1
+ 5870n 1
+ 5871n 0
+ 5880n 0
+ 5881n 1
+ 5890n 1
+ 5891n 0
+ 5900n 0
+ 5901n 1
+ 5920n 1
+ 5921n 0
+ 5930n 0
+ 5931n 1
+ 5970n 1
+ 5971n 0
+ 5980n 0
+ 5981n 1
+ 6000n 1
+ 6001n 0
+ ) td={light_delay}
