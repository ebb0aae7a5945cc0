set name rodup_fill_4
set sites 4
rodup::start $name
rodup::frame $sites
rodup::finish $name $sites $outdir "CORE SPACER"
