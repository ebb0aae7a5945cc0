set name rodup_fill_2
set sites 2
rodup::start $name
rodup::frame $sites
rodup::finish $name $sites $outdir "CORE SPACER"
