# verilate TOP FOLDER SOURCE... builds FOLDER/VTOP from the project's
# sources with the flags that the model and its benches need, and returns
# the program's path. An error stops the caller.

proc verilate {root top folder args} {
    file delete -force $folder
    file mkdir $folder
    set sources {}
    foreach source $args { lappend sources [file join $root $source] }
    set log [file join $folder verilator.log]
    if {[catch {exec sh -c "verilator --binary --timing -Wno-ZERODLY --timescale 1ps/1fs \
                   --top-module $top --build-jobs 1 -Mdir '$folder' [join $sources] > '$log' 2>&1"}]
        || ![file executable [file join $folder V$top]]} {
        error "verilator could not build $top (see $log)"
    }
    return [file join $folder V$top]
}
