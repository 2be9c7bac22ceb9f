# Layout extraction in Magic

namespace eval layout {}

# Extract one layout into the scratch folder; return the .ext file's path
proc layout::extract {path scratch tag} {
    if {![file exists $path]} {
        error "$tag: layout $path is missing"
    }
    set cell [file rootname [file tail $path]]
    set folder [file normalize [file join $scratch $cell]]
    file delete -force $folder
    file mkdir $folder
    file copy $path [file join $folder $cell.mag]
    set here [pwd]
    cd $folder
    set failed [catch {
        # Magic's commands run from the global namespace
        uplevel #0 [list load $cell -silent]
        uplevel #0 {select top cell; extract no all; extract do local; extract all}
    } message]
    cd $here
    if {$failed} {
        error "$tag: $cell: extraction failed: $message"
    }
    set ext [file join $folder $cell.ext]
    if {![file exists $ext]} {
        error "$tag: $cell: extraction wrote no .ext file"
    }
    return $ext
}

