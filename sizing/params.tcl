# Sizing parameters

set sizing {
    bits 10
    vdd 1.8
    sample_rate 50e6
    full_scale 1.6
    common_mode 0.9
    swing 0.4
    cm_error 0.01
    sat_margin 0.05
    reference_margin 0.06
    load 1e-12
    cs 3e-12
    cd_bare 1.805e-12
    cd 0.976e-12
    cd_tolerance 10e-15
    cc 0.2e-12
    plate 0.06e-12
    parasitic 0.15e-12
    wiring 0.68e-12
    r4 100
    r_s1 50.2
    r_s2 90.2
    tau_sample_max 0.9e-9
    hold_time 9e-9
    clock_delay 1e-9
    settle_error 5e-4
    gain_min_db 70
    noise_limit 150e-6
    current_limit 4e-3
    tail 1e-3
    source 1.25e-3
    boosters 0.65e-3
    cmfb 0
    bias 0.2e-3
    clock 0.4e-3
    booster_gain_db 30
    fold_ratio_min 1.25
    measured {
        noise_factor {tt 6.560 ss_cold 6.432 ss_hot 6.672 ff_cold 6.985 ff_hot 7.161}
        input_capacitance {tt 131.7e-15 ss_cold 131.4e-15 ss_hot 129.1e-15 ff_cold 134.8e-15 ff_hot 132.0e-15}
        ota_current {tt 3.311e-3 ss_cold 3.282e-3 ss_hot 3.374e-3 ff_cold 3.253e-3 ff_hot 3.363e-3}
        loop_crossover {tt 209.02 ss_cold 232.62 ss_hot 162.78 ff_cold 245.13 ff_hot 176.00}
        loop_margin {tt 58.894 ss_cold 57.444 ss_hot 63.314 ff_cold 55.553 ff_hot 61.152}
        ota_settle {tt 12.446 ss_cold 11.732 ss_hot 11.965 ff_cold 11.734 ff_hot 11.930}
    }
    designtime_run "the sign-off run of commit 4c802bd, on the OTA's whole R-C extraction"
}

# OTA devices, one finger each
# The sources and sinks come first, because the other devices sit on their references. Their vd is
# only the safe drain where Vdsat is read, before the run moves the drain to Vdsat plus the margin.
# ad and pd give each finger's drain strip as the extracted rows draw it.
dict set sizing devices {
    source   {device pfet_01v8     w 10 l 0.5  fingers 44 vd 1.3    vs 1.8    vb 1.8 role source}
    sink     {device nfet_01v8     w 5.1 l 1    fingers 24 vd 0.5    vs 0      vb 0   role sink}
    input    {device nfet_01v8_lvt w 4  l 0.15 fingers 20 vd source vs 0.35   vb 0   role in}
    pinput   {device pfet_01v8     w 8  l 0.15 fingers 10 vd sink   vs 1.45   vb 1.8 role in}
    ncascode {device nfet_01v8     w 19.6 l 0.3 fingers 24 vd 0.9  vs sink   vb 0   role cascode ad 5.684 pd 39.78}
    nhalved  {device nfet_01v8     w 19.6 l 0.15 fingers 24 vd 0.9 vs sink   vb 0   role cascode ad 5.684 pd 39.78}
    pcascode {device pfet_01v8     w 19.6 l 0.3 fingers 44 vd 0.9  vs source vb 1.8 role cascode ad 5.684 pd 39.78}
    s4n      {device nfet_01v8_lvt w 10 l 0.15 fingers 8  vd 0.9    vs 0.9    vb 0   vg 1.8 role switch ad 2.9 pd 20.58}
    s4p      {device pfet_01v8_lvt w 10 l 0.35 fingers 16 vd 0.9    vs 0.9    vb 1.8 vg 0   role switch ad 1.45 pd 10.29}
}
