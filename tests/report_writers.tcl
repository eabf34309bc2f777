# tests/report_writers.tcl -- the registry of committed reports and their writers
# (tests/61_report_writers.tcl judges it).  Every file under reports/ and
# libs.ref/wuscl/doc/ is what a make target writes, so each figure in it can be remade
# and checked (issue 25: a report that no command wrote, and said it was written by
# hand).  One entry per family of files:
#   files     glob of the files, from the repository root
#   target    the make target that writes them (Makefile or an included .mk)
#   script    the entry script that target's recipe runs
#   writer    the source file that names the path (the script itself, a file the script
#             sources, or the package under tcl/ when the script does `package require wuscl`)
#   fragment  the text in the writer that makes the path: it must be there, and read as a
#             glob (each [..] and $name a *, each space a /) it must match every file
set report_writers {
    {files reports/*_operating_point.md  target sim  script bin/simcheck.tcl
     writer tests/sim/simlib.tcl  fragment {reports ${name}_operating_point.md}}
    {files reports/sizing.md  target sim  script bin/simcheck.tcl
     writer tests/sim/sizing.tcl  fragment {reports sizing.md}}
    {files reports/sizing_corners.md  target allcorners  script bin/simcheck.tcl
     writer bin/simcheck.tcl  fragment {reports sizing_corners.md}}
    {files reports/scl_bias_dc.md  target sim  script bin/simcheck.tcl
     writer tests/sim/bias.tcl  fragment {reports ${name}_dc[expr {$mode eq "all" ? "_corners" : ""}].md}}
    {files reports/scl_bias_dc_corners.md  target allcorners  script bin/simcheck.tcl
     writer tests/sim/bias.tcl  fragment {reports ${name}_dc[expr {$mode eq "all" ? "_corners" : ""}].md}}
    {files reports/scl_bias_loop.md  target sim  script bin/simcheck.tcl
     writer tests/sim/bias_loop.tcl  fragment {reports ${name}_loop.md}}
    {files reports/*_vs_hd_*.md  target xcheck-report  script tests/xcheck/run.tcl
     writer tests/xcheck/report.tcl  fragment {reports ${cell}_vs_hd_[kit_short [hd_cell $cell]].md}}
    {files reports/scl_datapath.md  target block  script bin/block.tcl
     writer bin/block.tcl  fragment {reports [wuscl::block::name].md}}
    {files reports/bias_distribution.md  target block  script bin/block.tcl
     writer block/block.tcl  fragment {reports bias_distribution.md}}
    {files libs.ref/wuscl/doc/*.md  target views  script bin/views.tcl
     writer tcl/wuscl.tcl  fragment {libs.ref [spec lib name] $view $name$ext}}
    {files libs.ref/wuscl/doc/*.png  target views  script bin/views.tcl
     writer tcl/datasheet.tcl  fragment {[file rootname [viewfile doc $name]].png}}
}
# the folders whose every file must have an entry
set report_dirs {reports libs.ref/wuscl/doc}
# the other files that state figures (checked for report_person_words too)
set report_claim_files {README.md tests/unmet.tsv}
# words that say a person made a file's content, checked in every text file of
# report_dirs and in report_claim_files (no capturing group: each match is one problem)
set report_person_words {{\mby\s+hand\M} {\mmanually\M} {\mhand-?(?:written|edited|made|typed|copied)\M}}
