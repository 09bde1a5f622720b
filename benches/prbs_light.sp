* PRBS7 LIGHT, WRITTEN BY benches/make_prbs.py
* 20 bits of preamble and 127 bits, 10 ns a bit, from 20 ns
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
+ ) td={light_delay}
