set name rodup_fill_1
set sites 1
rodup::start $name
rodup::frame $sites 0
rodup::finish $name $sites $outdir "CORE SPACER"
