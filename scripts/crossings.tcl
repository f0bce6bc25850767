# Benches outside sign-off: supply, temperature and passive crossings, and the review runs

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/demica.toml
    variable limits_file signoff/demica.limits.toml
    # cores in use at once, four unless CROSSINGS_SLOTS says otherwise
    variable slots [expr {[info exists ::env(CROSSINGS_SLOTS)] ? $::env(CROSSINGS_SLOTS) : 4}]
    variable poll_ms 5000
    variable jobs [dict create]
    variable order {}
    variable benches {ota_ac bias_startup bitblock_dc bitblock_settle pd_current wakeup}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Job definitions

proc crossings::signoff_job {set name bench corner args} {
    variable jobs
    variable order
    set job [dict create set $set kind signoff bench $bench corner $corner \
        at {} samples 0 seed {} cores 1]
    foreach {key value} $args {
        dict set job $key $value
    }
    dict set job typical [expr {$corner eq "typical" && ![llength [dict get $job at]]}]
    dict set jobs $name $job
    lappend order $name
}

# A deck job copies the run folder that signoff wrote for another job, edits its deck and
# cells, and runs it in plain ngspice followed by the bench's post script.
proc crossings::deck_job {set name bench source run edits args} {
    variable jobs
    variable order
    set job [dict create set $set kind deck bench $bench source $source run $run \
        edits $edits cells_edits {} typical 0 cores 1]
    foreach {key value} $args {
        dict set job $key $value
    }
    dict set jobs $name $job
    lappend order $name
}

proc crossings::supply_edits {vdd temp title} {
    return [list \
        {(?m)^\* run at .*$} "* run at $title" \
        {(?m)^\.temp \S+$} ".temp $temp" \
        {(?m)^\.param vdd=\S+$} ".param vdd=$vdd" \
        {(?m)^\.param dvdd=\S+$} ".param dvdd=$vdd"]
}

proc crossings::passive_edits {from to} {
    return [list \
        "(?m)^(\\.lib \\S+/cornerRES\\.lib) res_$from\$" "\\1 res_$to" \
        "(?m)^(\\.lib \\S+/cornerCAP\\.lib) cap_$from\$" "\\1 cap_$to"]
}

proc crossings::define {} {
    variable benches

    # ss and ff at the supply and temperature ends that the named corners do not pair
    foreach bench $benches {
        signoff_job crossings ${bench}_ss_1v08_70c $bench slow_cold at {temp=70}
        signoff_job crossings ${bench}_ff_1v08_70c $bench fast_hot at {vdd=1.08 dvdd=1.08}
        signoff_job crossings ${bench}_ff_1v32_0c $bench fast_hot at {temp=0}
    }

    # The eight inputs where slow or fast MOS meets the low supply and the hot end. The
    # bench runs its two transistor conversions and its block runs side by side.
    signoff_job crossings adc_dc_ss_1v08_70c adc_dc slow_cold at {temp=70} cores 3
    signoff_job crossings adc_dc_ff_1v08_70c adc_dc fast_hot at {vdd=1.08 dvdd=1.08} cores 3

    # Mixed passives, which --at cannot set
    foreach bench $benches {
        set edits [concat [passive_edits wcs bcs] \
            [supply_edits 1.2 27 "ss, 1.2 V, 27 C, res bcs, cap bcs"]]
        deck_job crossings ${bench}_ss_bcs_1v2_27c $bench ${bench}_ss_1v08_70c \
            slow_cold_temp_70.0 $edits
        set edits [concat [passive_edits bcs wcs] \
            [supply_edits 1.2 27 "ff, 1.2 V, 27 C, res wcs, cap wcs"]]
        deck_job crossings ${bench}_ff_wcs_1v2_27c $bench ${bench}_ff_1v08_70c \
            fast_hot_dvdd_1.08_vdd_1.08 $edits
    }

    # R10: six mismatch runs of the whole converter beside the nominal ones
    signoff_job review adc_dc_typical adc_dc typical samples 3 seed 1 cores 3
    signoff_job review adc_dc_slow_cold adc_dc slow_cold samples 3 seed 1 cores 3

    # R4: wake-up under mismatch, and with the CMFB reference moved. The mismatch runs take
    # the crossings' decks back to the named corner's temperature, which saves the nominal run
    # that signoff would add to each set of samples.
    foreach seed {10001 10002 10003} {
        deck_job review wakeup_slow_cold_$seed wakeup wakeup_ss_1v08_70c slow_cold_temp_70.0 \
            [mismatch_edits $seed 0 "ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs"]
        deck_job review wakeup_fast_hot_$seed wakeup wakeup_ff_1v32_0c fast_hot_temp_0.0 \
            [mismatch_edits $seed 70 "ff, 1.32 V, 70 C, res bcs, cap bcs, hbt bcs"]
    }
    signoff_job review wakeup_typical wakeup typical
    foreach {name shift} {wakeup_vcmref_up 0.02 wakeup_vcmref_down -0.02} {
        deck_job review $name wakeup wakeup_typical typical {} \
            cells_edits [vcmref_edits $shift] typical 1
    }

    # R11: PD falls 10 ns after a rising edge, so the wake chain waits almost a whole clock more
    deck_job review wakeup_pd_after_edge wakeup wakeup_typical typical [list \
        {tpd=\{t0\+2\*tclk-10n\}} {tpd={t0+tclk+10n}} \
        {let tpd = t0 \+ 2\*tc - 10n} {let tpd = t0 + tc + 10n}] typical 1

    # R5: AVDD and DVDD apart in power-down, and the PD level shifter with either supply high
    # where its NMOS are weakest
    signoff_job review pd_current_avdd_high pd_current fast_hot at {dvdd=1.08}
    signoff_job review pd_current_dvdd_high pd_current fast_hot at {vdd=1.08}
    signoff_job review level_shifter_avdd_high level_shifter slow_cold at {vdd=1.32}
    signoff_job review level_shifter_dvdd_high level_shifter slow_cold at {dvdd=1.32}

    # R5: the converter with the supplies apart
    signoff_job review adc_dc_avdd_high adc_dc fast_hot at {dvdd=1.08} cores 3
    signoff_job review adc_dc_dvdd_high adc_dc fast_hot at {vdd=1.08} cores 3

    # R9: virtual-ground error against residue at ff, 70 C and 1.08 V
    deck_job review bitblock_dc_virtual_ground bitblock_dc bitblock_dc_ff_1v08_70c \
        fast_hot_dvdd_1.08_vdd_1.08 [virtual_ground_edits]
}

proc crossings::mismatch_edits {seed temp title} {
    return [list \
        {(?m)^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+)$} {\1_mismatch} \
        {(?m)^\.option seed=\d+ } ".option seed=$seed " \
        {(?m)^\.temp \S+$} ".temp $temp" \
        {(?m)^\* run at .*$} "* run at $title, mismatch seed $seed"]
}

# The diode-connected reference keeps its current, and a series source moves the net
# that the switched-capacitor CMFB stores.
proc crossings::vcmref_edits {shift} {
    return [list \
        {(?m)^(XMRP) vcmref } {\1 vcmref_source } \
        {(?m)^(XMRN) vcmref vcmref } {\1 vcmref_source vcmref_source } \
        {(?m)^(XMRN .*)$} "\\1\nVcmref_shift vcmref vcmref_source $shift"]
}

proc crossings::virtual_ground_edits {} {
    set measures {
* virtual-ground error at +/-0.4 V residue, pair B in cycle 2 and pair A in cycle 3, and at
* zero residue halfway between, on the line through them
let vground = v(xcore.xbit.ota_inp) - v(xcore.xbit.ota_inn)
foreach k 8 11 15 19
  let t = 100n + $k*tc + tc/2 - 2n
  meas tran vg_$k find vground at=$&t
end
let vg_b_plus = 1e6*vg_8
let vg_b_minus = 1e6*vg_11
let vg_b_zero = (vg_b_plus + vg_b_minus)/2
let vg_a_plus = 1e6*vg_15
let vg_a_minus = 1e6*vg_19
let vg_a_zero = (vg_a_plus + vg_a_minus)/2
let vg_b_plus_delta = vg_b_plus - vg_b_zero
let vg_b_minus_delta = vg_b_minus - vg_b_zero
let vg_a_plus_delta = vg_a_plus - vg_a_zero
let vg_a_minus_delta = vg_a_minus - vg_a_zero
let residue_b_plus = 1000*o2_0
let residue_b_minus = 1000*o2_1
let residue_a_plus = 1000*o3_2
let residue_a_minus = 1000*o3_3
let gain_b = 20*log10(abs((o2_0 - o2_1)/(vg_8 - vg_11)))
let gain_a = 20*log10(abs((o3_2 - o3_3)/(vg_15 - vg_19)))
echo "residue_pair_b_plus_mv = $&residue_b_plus"
echo "residue_pair_b_minus_mv = $&residue_b_minus"
echo "residue_pair_a_plus_mv = $&residue_a_plus"
echo "residue_pair_a_minus_mv = $&residue_a_minus"
echo "vground_pair_b_plus_uv = $&vg_b_plus"
echo "vground_pair_b_minus_uv = $&vg_b_minus"
echo "vground_pair_b_zero_uv = $&vg_b_zero"
echo "vground_pair_a_plus_uv = $&vg_a_plus"
echo "vground_pair_a_minus_uv = $&vg_a_minus"
echo "vground_pair_a_zero_uv = $&vg_a_zero"
echo "vground_pair_b_plus_from_zero_uv = $&vg_b_plus_delta"
echo "vground_pair_b_minus_from_zero_uv = $&vg_b_minus_delta"
echo "vground_pair_a_plus_from_zero_uv = $&vg_a_plus_delta"
echo "vground_pair_a_minus_from_zero_uv = $&vg_a_minus_delta"
echo "large_signal_gain_pair_b_db = $&gain_b"
echo "large_signal_gain_pair_a_db = $&gain_a"
.endc}
    return [list \
        {(?m)^(\.save v\(xcore\.outp\) v\(xcore\.outn\))$} {\1 v(xcore.xbit.ota_inp) v(xcore.xbit.ota_inn)} \
        {(?m)^\.endc$} [string map {\\ \\\\ & \\&} [string trimleft $measures \n]]]
}

# Limits and posts from the configuration

proc crossings::read_limits {} {
    variable root
    variable limits_file
    set limits [dict create]
    set channel [open [file join $root $limits_file]]
    set spec {}
    foreach line [concat [split [read $channel] \n] {[[end]]}] {
        if {[string match {\[\[*} $line]} {
            if {[dict exists $spec figure]} {
                set figure [dict get $spec figure]
                # a row that names fewer corners does not override one that holds everywhere
                if {![dict exists $limits $figure] || ![dict exists $spec corners]} {
                    dict set limits $figure $spec
                }
            }
            set spec {}
            continue
        }
        if {[regexp {^(figure|unit|corners) = (.*)$} $line -> key value]} {
            dict set spec $key [string trim $value {"}]
        } elseif {[regexp {^(min|max) = (\S+)$} $line -> key value]} {
            dict set spec $key $value
        }
    }
    close $channel
    return $limits
}

proc crossings::read_posts {} {
    variable root
    variable config
    set posts [dict create]
    set channel [open [file join $root $config]]
    set bench {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^name = "(.*)"$} $line -> bench]} {
            continue
        }
        if {$bench ne "" && [regexp {^post = "(.*)"$} $line -> command]} {
            dict set posts $bench $command
        }
    }
    close $channel
    return $posts
}

# Running

proc crossings::folder {name} {
    variable root
    variable jobs
    return [file join $root build [dict get $jobs $name set] $name]
}

proc crossings::command {name} {
    variable config
    variable jobs
    set job [dict get $jobs $name]
    set dir [folder $name]
    if {[dict get $job kind] eq "signoff"} {
        set line [list signoff sim $config [dict get $job bench] --corner [dict get $job corner]]
        foreach setting [dict get $job at] {
            lappend line --at $setting
        }
        lappend line --samples [dict get $job samples]
        if {[dict get $job seed] ne ""} {
            lappend line --seed [dict get $job seed]
        }
        lappend line -j [dict get $job cores] --out $dir
        return $line
    }
    return [list sh [file join $dir run.sh]]
}

# Copy the source run, edit its deck and cells, and write the script that runs it
proc crossings::prepare_deck {name posts} {
    variable root
    variable jobs
    set job [dict get $jobs $name]
    set bench [dict get $job bench]
    set source [file join [folder [dict get $job source]] spec $bench [dict get $job run]]
    set dir [folder $name]
    file delete -force $dir
    file mkdir $dir
    # the deck, its cells and the link to the sequencer, and none of the source's results
    foreach path [glob -directory $source -nocomplain run.sp cells.spice cosim*] {
        file copy $path $dir
    }
    file copy [file join [folder [dict get $job source]] spice .spiceinit] $dir

    foreach {file key} {run.sp edits cells.spice cells_edits} {
        set path [file join $dir $file]
        set channel [open $path]
        set text [read $channel]
        close $channel
        foreach {pattern replacement} [dict get $job $key] {
            if {[regsub -all $pattern $text $replacement text] == 0} {
                error "$name: no match for $pattern in $file"
            }
        }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    set minutes [expr {$bench in {wakeup adc_dc} ? 45 : 20}]
    set script "cd [list $dir] || exit 1\ntimeout ${minutes}m ngspice -b run.sp > run.log 2>&1 || exit 1\n"
    if {[dict exists $posts $bench]} {
        append script "cd [list $root] && SIGNOFF_DIR=[list $dir] [dict get $posts $bench] >> [list $dir/run.log] 2>&1\n"
    }
    set channel [open [file join $dir run.sh] w]
    puts $channel $script
    close $channel
}

proc crossings::ready {name} {
    variable jobs
    set job [dict get $jobs $name]
    if {[dict get $job kind] ne "deck"} {
        return 1
    }
    # the source's deck is complete once signoff has written its command line
    set source [file join [folder [dict get $job source]] spec [dict get $job bench] [dict get $job run]]
    return [file exists [file join $source run.log.cmd]]
}

# A source that has finished, or is not among this call's jobs, will write no deck any more
proc crossings::source_failed {name status names} {
    variable jobs
    set job [dict get $jobs $name]
    if {[dict get $job kind] ne "deck"} {
        return 0
    }
    set source [dict get $job source]
    return [expr {([dict exists $status $source] || $source ni $names) && ![ready $name]}]
}

proc crossings::start {name} {
    set dir [folder $name]
    file mkdir [file dirname $dir]
    set line [join [lmap word [command $name] {list $word}]]
    set log [list $dir.log]
    set rc [list $dir.rc]
    exec sh -c "$line > $log 2>&1; echo \$? > $rc" &
}

proc crossings::run {names reuse} {
    variable slots
    variable poll_ms
    variable jobs
    set posts [read_posts]
    set waiting $names
    set running {}
    set status [dict create]
    while {[llength $waiting] || [llength $running]} {
        foreach name $running {
            set rc [folder $name].rc
            if {[file exists $rc]} {
                set channel [open $rc]
                dict set status $name [string trim [read $channel]]
                close $channel
                set running [lsearch -all -inline -not -exact $running $name]
                puts "finished $name (exit [dict get $status $name])"
            }
        }
        set busy 0
        foreach name $running {
            incr busy [dict get $jobs $name cores]
        }
        foreach name $waiting {
            set cores [dict get $jobs $name cores]
            if {$reuse && [file exists [folder $name].rc]} {
                lappend running $name
            } elseif {$reuse && [file exists [folder $name].log]} {
                # started by an earlier call and still running: wait for it, and count its cores
                lappend running $name
                incr busy $cores
            } elseif {[source_failed $name $status $names]} {
                set channel [open [folder $name].log w]
                puts $channel "source run [dict get $jobs $name source] wrote no deck"
                close $channel
                set channel [open [folder $name].rc w]
                puts $channel 1
                close $channel
                lappend running $name
            } elseif {$busy + $cores <= $slots && [ready $name]} {
                file delete -force [folder $name].rc [folder $name].log
                if {[dict get $jobs $name kind] eq "deck"} {
                    if {[catch {prepare_deck $name $posts} message]} {
                        set channel [open [folder $name].log w]
                        puts $channel $message
                        close $channel
                        set channel [open [folder $name].rc w]
                        puts $channel 1
                        close $channel
                        lappend running $name
                        set waiting [lsearch -all -inline -not -exact $waiting $name]
                        continue
                    }
                }
                start $name
                puts "started $name"
                lappend running $name
                incr busy $cores
            } else {
                continue
            }
            set waiting [lsearch -all -inline -not -exact $waiting $name]
        }
        if {[llength $waiting] || [llength $running]} {
            after $poll_ms
        }
    }
    return $status
}

# Results

# The figures of one run folder, from its ngspice log and the log of its post script
proc crossings::figures {dir} {
    variable number
    set values [dict create]
    set errors {}
    # a deck's run writes run.log and a command bench's run command.log
    if {![file exists [file join $dir run.log]] && ![file exists [file join $dir command.log]]} {
        return [list $values [list "no run.log or command.log"]]
    }
    set text {}
    foreach log {run.log post.log command.log} {
        if {[file exists [file join $dir $log]]} {
            set channel [open [file join $dir $log]]
            append text [read $channel] \n
            close $channel
        }
    }
    foreach line [split $text \n] {
        if {[regexp "^(\\w+) = ($number)\$" $line -> key value]} {
            dict set values $key $value
        } elseif {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|failed!} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [list $values $errors]
}

proc crossings::runs {name} {
    variable jobs
    set dir [folder $name]
    if {[dict get $jobs $name kind] eq "deck"} {
        return [list [list $name $dir]]
    }
    set runs {}
    foreach path [lsort [glob -nocomplain -type d [file join $dir spec [dict get $jobs $name bench] *]]] {
        lappend runs [list [file tail $path] $path]
    }
    return $runs
}

# signoff prints one line a group of runs, with a fault in place of the figures where one failed
proc crossings::faulted_groups {name} {
    variable jobs
    set bench [dict get $jobs $name bench]
    set groups {}
    if {[catch {open [folder $name].log} channel]} {
        return $groups
    }
    foreach line [split [read $channel] \n] {
        if {[regexp "^$bench (.*?): (.*)\$" $line -> label summary] && ![regexp {^\w+=} $summary]} {
            lappend groups [expr {[string match "* mismatch" $label] ? "samples" : "nominal"}]
        }
    }
    close $channel
    return $groups
}

proc crossings::judge {value spec typical} {
    if {[dict exists $spec corners] && !$typical} {
        return "not judged ([dict get $spec corners] only)"
    }
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return "not met"
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return "not met"
    }
    return "met"
}

proc crossings::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts ">= [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "<= [dict get $spec max]"
    }
    return [join $parts " and "]
}

proc crossings::report {names status set} {
    variable root
    variable jobs
    set limits [read_limits]
    set table [open [file join $root build $set results.csv] w]
    set every [open [file join $root build $set figures.csv] w]
    puts $table "job,run,figure,value,limit,status"
    puts $every "job,run,figure,value"
    set failed 0
    set missed 0
    foreach name $names {
        set bench [dict get $jobs $name bench]
        set rc [expr {[dict exists $status $name] ? [dict get $status $name] : "none"}]
        set runs [runs $name]
        if {![llength $runs]} {
            set runs [list [list $name [folder $name]]]
        }
        set kind [dict get $jobs $name kind]
        set faults [expr {$kind eq "signoff" ? [faulted_groups $name] : {}}]
        foreach item $runs {
            lassign $item run dir
            lassign [figures $dir] values errors
            set group [expr {[string match *_sample_* $run] ? "samples" : "nominal"}]
            if {$group in $faults} {
                lappend errors "signoff reports a fault for the $group runs of $name"
            }
            dict for {key value} $values {
                puts $every "$name,$run,$key,$value"
            }
            # signoff sim also exits 1 for a row that is not met, so its runs are judged by their logs
            set broken [expr {($kind eq "deck" && $rc ne "0") || $rc eq "none" || [llength $errors]}]
            set judged 0
            dict for {figure spec} $limits {
                if {![string match $bench.* $figure]} {
                    continue
                }
                incr judged
                set key [lindex [split $figure .] 1]
                if {$broken || ![dict exists $values $key]} {
                    set value -
                    set verdict failed
                    incr failed
                } else {
                    set value [dict get $values $key]
                    set verdict [judge $value $spec [dict get $jobs $name typical]]
                    if {$verdict eq "not met"} {
                        incr missed
                    }
                }
                puts $table "$name,$run,$key,$value,[limit_text $spec] [dict get $spec unit],$verdict"
                puts [format "%-34s %-44s %-24s %12s  %s" $name $run $key $value $verdict]
            }
            # a bench that no row judges, such as the level shifter's, still fails when its run does
            if {!$judged && $broken} {
                incr failed
                puts $table "$name,$run,,-,,failed"
                puts [format "%-34s %-44s %-24s %12s  %s" $name $run - - failed]
            }
            foreach line $errors {
                puts "  $name $run: $line"
            }
        }
    }
    close $table
    close $every
    puts "$set: $missed figures not met, $failed figures failed (build/$set/results.csv)"
    return [expr {$missed + $failed}]
}

proc crossings::main {argv} {
    variable jobs
    variable order
    variable root
    cd $root
    define

    set reuse 0
    set sets {}
    set picked {}
    foreach word $argv {
        if {$word eq "--reuse"} {
            set reuse 1
        } elseif {$word in {crossings review}} {
            lappend sets $word
        } elseif {[dict exists $jobs $word]} {
            lappend picked $word
        } else {
            puts stderr "usage: tclsh scripts/crossings.tcl ?--reuse? crossings|review|JOB ..."
            exit 2
        }
    }

    # a job's source runs too, whichever set it belongs to
    set names {}
    foreach name $order {
        if {[dict get $jobs $name set] in $sets || $name in $picked} {
            set job [dict get $jobs $name]
            if {[dict get $job kind] eq "deck" && [dict get $job source] ni $names} {
                lappend names [dict get $job source]
            }
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    # longest benches first
    set ranked {}
    foreach bench {adc_dc wakeup bitblock_dc bitblock_settle ota_ac bias_startup pd_current level_shifter} {
        foreach name $names {
            if {[dict get $jobs $name bench] eq $bench} {
                lappend ranked $name
            }
        }
    }

    set status [run $ranked $reuse]
    set wrong 0
    foreach set $sets {
        set members {}
        foreach name $ranked {
            set job [dict get $jobs $name]
            if {[dict get $job set] eq $set} {
                lappend members $name
                if {[dict get $job kind] eq "deck" && [dict get $jobs [dict get $job source] set] ne $set
                        && [dict get $job source] ni $members} {
                    lappend members [dict get $job source]
                }
            }
        }
        incr wrong [report $members $status $set]
    }
    # jobs named on their own are reported under their set, alone
    foreach set {crossings review} {
        set members {}
        foreach name $picked {
            if {$set ni $sets && [dict get $jobs $name set] eq $set} {
                lappend members $name
            }
        }
        if {[llength $members]} {
            incr wrong [report $members $status $set]
        }
    }
    # a figure that is not met fails the target as well as a run that failed
    exit [expr {$wrong > 0}]
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    crossings::main $argv
}
