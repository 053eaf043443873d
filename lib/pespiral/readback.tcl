namespace eval pespiral::readback {}
