# OTA input pair
set primitive diff_pair
set params {
    device nfet_01v8_lvt
    w 4
    l 0.15
    fingers 20
    pattern ABBA
}
