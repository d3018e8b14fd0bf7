# ibcel generator: source from Magic with the kit's magicrc, then call
# ibcel::cell NAME ?options? and ibcel::views NAME.
lappend auto_path [file join [file dirname [file normalize [info script]]] tcl]
package require ibcel
ibcel::load_families
snap internal
