# DICT CHECK
# Each refused dict names its key and the accepted values.
set refused {
    unknown_key.dict        {*key colour: unknown key; accepted keys are cascode, device, diode, dummies, levels, name, opening, parallel, pattern, pitch, primitive, punit, ring, rows, taps, unit, units}
    missing_key.dict        {*key pattern: missing; *needs device, unit, pattern, dummies, ring, name}
    unknown_device.dict     {*key device: 'nfet_01v8' is not accepted; accepted values are pnp_05v5, nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, cap_mim_m3_1}
    device_nokit.dict       {*key device: 'nokit' is not accepted; accepted values are pnp_05v5,*}
    ragged_pattern.dict     {*key pattern: rows of 'BBB/BA/BBB' differ in length*}
    centroid_pattern.dict   {*key pattern: the centroids of groups A and B in 'ABABCAB' differ*}
    off_grid.dict           {*key unit: w 4.002 is off the 0.005 um grid; accepted values are multiples of 0.005 um}
    under_minimum.dict      {*key unit: l 0.495 is under the minimum for pfet_g5v0d10v5; accepted values are 0.5 um or more}
    pnp_size.dict           {*key unit: {w 0.68 l 0.68} is not a size of pnp_05v5; accepted values are {w 3.4 l 3.4}}
    pnp_ring_none.dict      {*key ring: 'none' is not accepted for pnp_05v5*accepted value is p}
    repeated_key.dict       {*key pattern: given twice*}
    ring_opening_small.dict {*key opening: w 0.5 is under the minimum; accepted values are 1.0 um or more}
    bad_name.dict           {*key name: 'Ring' is not a cell name*}
    garbled.dict            {*garbled.dict: not a dict of key and value pairs*}
}
foreach {file message} $refused {
    test dict.refused.$file [list tamematch::read_dict [case dict/$file]] $message error
}
test dict.missing_file {tamematch::read_dict [case dict/no_such.dict]} {*cannot read the dict file} error

foreach file {cells/pnp8_cc.dict cells/ring_p.dict tests/cases/dict/pnp_ratio_6.dict tests/cases/dict/pair_abba.dict
        tests/cases/res/fold_4.dict} {
    test dict.accepted.[file tail $file] [list dict get [tamematch::read_dict $file] name] [file rootname [file tail $file]]
}

# Just inside each limit
test dict.limit.grid {tamematch::check_size x unit {w 4.005 l 2} {w l} 0} {}
test dict.limit.lmin {tamematch::check_unit x pfet_g5v0d10v5 {w 4 l 0.5}} {}
test dict.limit.lmin_under {tamematch::check_unit x pfet_g5v0d10v5 {w 4 l 0.495}} {*under the minimum*} error
test dict.limit.dummies {tamematch::check_dict {name a device pnp_05v5 unit {w 3.4 l 3.4} pattern BBB/BAB/BBB dummies 5 ring p}} \
    {*key dummies: '5' is not accepted; accepted values are whole numbers 0 to 4} error

# PATTERNS
test pattern.mirror_row {tamematch::check_pattern x ABCACBA} {}
test pattern.abba {tamematch::check_pattern x ABBA/BAAB} {}
test pattern.ratio_fault {tamematch::check_pattern x BDB/BAB/BDB} {}
test pattern.not_common_centroid {tamematch::check_pattern x AAB/ABB} {*centroids of groups A and B*} error
test pattern.row_offset {tamematch::check_pattern x AB/BA/AB} {*centroids of groups A and B*} error
test pattern.lower_case {tamematch::check_pattern x abba} {*not a pattern*} error
test pattern.only_dummies {tamematch::check_pattern x DDD} {*has no group*} error
test pattern.full_grid {tamematch::full_grid BDB/BAB/BDB 1} {DDDDD DBDBD DBABD DBDBD DDDDD}
test pattern.grid_size {tamematch::grid_size {pattern ABBA/BAAB dummies 2}} {8 6}
test pattern.third_group_off {tamematch::check_pattern x ABCBAC} {*centroids of groups A and C*} error
test pattern.third_group_on {tamematch::check_pattern x ABCCBA} {}

# AAB/ABB by hand, column then row from the top left: A at 0,0 1,0 0,1 and B at 2,0 1,1 2,1
test pattern.centroid_figures {tamematch::check_pattern x AAB/ABB} \
    {x: key pattern: the centroids of groups A and B in 'AAB/ABB' differ (0.333,0.333 against 1.667,0.667 pitches); accepted patterns give every group one centroid} error
