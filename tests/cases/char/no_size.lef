# bu_inv1 with no SIZE line
VERSION 5.8 ;
MACRO bu_inv1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE bu_site ;
END bu_inv1
END LIBRARY
