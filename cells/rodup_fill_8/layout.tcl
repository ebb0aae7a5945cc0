set name rodup_fill_8
set sites 8
rodup::start $name
rodup::frame $sites
rodup::finish $name $sites $outdir "CORE SPACER"
