# Written by eftune lef from template/eftune12t.toml
VERSION 5.7 ;
SITE eftune12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END eftune12t

END LIBRARY
