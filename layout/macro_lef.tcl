# Macro LEF abstract

# Read the macro back from its GDS, so that the abstract is of what was written
if {[catch {
    gds read build/layout/afe_channel.gds
    load afe_channel
    select top cell
    puts "layout: writing build/layout/afe_channel.lef"
    lef write build/layout/afe_channel.lef -hide
} message]} {
    puts stderr "layout: error: $message"
    exit 1
}
quit -noprompt
