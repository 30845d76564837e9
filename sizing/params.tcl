# Sizing parameters

set sizing {
    bits 10
    vdd 1.8
    sample_rate 50e6
    full_scale 1.6
    swing 0.4
    load 1e-12
    cs 3e-12
    cd 1.5e-12
    parasitic 0.15e-12
    wiring 0.1e-12
    r4 100
    r_s1 70.8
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
    boosters 0.3e-3
    cmfb 0.15e-3
    bias 0.15e-3
    clock 0.4e-3
    booster_gain_db 30
    fold_ratio_min 1.25
    devices {
        input   {device nfet_01v8_lvt w 4  l 0.15 fingers 10 vd 1.55 vs 0.35 vb 0   role in}
        pinput  {device pfet_01v8     w 8  l 0.15 fingers 10 vd 0.25 vs 1.45 vb 1.8 role in}
        source  {device pfet_01v8     w 20 l 0.5  fingers 22 vd 1.55 vs 1.8  vb 1.8 role source}
        sink    {device nfet_01v8     w 20 l 1    fingers 6  vd 0.25 vs 0    vb 0   role sink}
        ncascode {device nfet_01v8    w 20 l 0.5  fingers 9  vd 0.9  vs 0.25 vb 0   role cascode}
        nhalved {device nfet_01v8     w 20 l 0.25 fingers 9  vd 0.9  vs 0.25 vb 0   role cascode}
        pcascode {device pfet_01v8    w 20 l 0.5  fingers 43 vd 0.9  vs 1.55 vb 1.8 role cascode}
    }
}
