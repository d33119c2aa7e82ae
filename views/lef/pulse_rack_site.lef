# pulse-rack SITE (generated from tech/row.toml)
SITE pulse_rack_site
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 2.380 ;
END pulse_rack_site
