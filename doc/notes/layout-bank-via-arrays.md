# cap_bank: via arrays in the plate stacks

The first drawing of cap_bank failed the kit's DRC deck with 884 errors each of V2.b1, V3.b1 and V4.b1. The stacks that take each unit's bottom plate from Metal5 down to its Metal2 bus are arrays of many rows and columns, and they were spaced at the single-via minimum of 0.22 um. In an array of more than three rows and three columns the kit asks for 0.29 um. Via2 to Via4 are now spaced at 0.29 um everywhere in the bank. Via1 keeps 0.22 um, because its columns on the transistor strips are one via wide.
